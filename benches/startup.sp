* startup.sp   start of npath_bpf from a supply ramp and a seeded mode

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* Three starts, each run up to 1 us after the ramp unless it is over
* earlier: VDD ramps at VCTRL 0.1 V and 1.0 V, and a start at VCTRL 0.1 V at
* full supply from the third ring mode (cell k's differential voltage
* proportional to cos(3 pi k / 8)). The ramps start from zero everywhere,
* where the ring is exactly balanced, so cell 0 is seeded with 0.5 mV. The
* first check comes once both windows of the rule, 100 ns each and 300 ns
* apart, lie after the ramp.
.param ramp        = 100n
.param run         = 1000n
.param kick        = 0.5m
.param seeded      = 0
.param control     = 0.1
.param check_from  = 500n
.param check_every = 50n

.param ramp_end = {seeded ? 0 : ramp}

.csparam vdd_cs         = {vdd}
.csparam ramp_cs        = {ramp_end}
.csparam run_cs         = {ramp_end + run}
.csparam check_from_cs  = {check_from}
.csparam check_every_cs = {check_every}

* ------------------------------------------------------------------------------
* Block and sources
* ------------------------------------------------------------------------------

Xdut   vdd 0 vin vout vctrl iref npath_bpf
Vdd    vdd 0 pwl(0 {seeded * vdd} {ramp} {vdd})
Vctrl  vctrl 0 {control}
Iref   vdd iref pwl(0 {seeded * 20u} {ramp} 20u)
Rsrc   vin cm 50
Vcm    cm 0 pwl(0 {seeded * 0.30} {ramp} 0.30)
Cload  vout 0 100f

.ic v(xdut.r0p)={seeded * (vdd - 0.0000) + (1 - seeded) * kick} v(xdut.r0n)={seeded * (vdd - 0.5000)}
+   v(xdut.r1p)={seeded * (vdd - 0.1543)} v(xdut.r1n)={seeded * (vdd - 0.3457)}
+   v(xdut.r2p)={seeded * (vdd - 0.4268)} v(xdut.r2n)={seeded * (vdd - 0.0732)}
+   v(xdut.r3p)={seeded * (vdd - 0.4810)} v(xdut.r3n)={seeded * (vdd - 0.0190)}
+   v(xdut.r4p)={seeded * (vdd - 0.2500)} v(xdut.r4n)={seeded * (vdd - 0.2500)}
+   v(xdut.r5p)={seeded * (vdd - 0.0190)} v(xdut.r5n)={seeded * (vdd - 0.4810)}
+   v(xdut.r6p)={seeded * (vdd - 0.0732)} v(xdut.r6n)={seeded * (vdd - 0.4268)}
+   v(xdut.r7p)={seeded * (vdd - 0.3457)} v(xdut.r7n)={seeded * (vdd - 0.1543)}
+   v(xdut.xvco.hold)={seeded * vdd} v(xdut.xvco.holdn)=0

.include startup.ctl
.end
