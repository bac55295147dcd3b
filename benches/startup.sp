* startup.sp   start of npath_bpf from a supply ramp and a seeded mode

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------

* Three starts, each timed for at least 1 us after the ramp: VDD ramps at
* VCTRL 0.1 V and 1.0 V, and a start at VCTRL 0.1 V at full supply from the
* third ring mode (cell k's differential voltage proportional to
* cos(3 pi k / 8)). The ramps start from zero everywhere, where the ring is
* exactly balanced, so cell 0 is seeded with 0.5 mV.
.param ramp    = 100n
.param run     = 1000n
.param kick    = 0.5m
.param seeded  = 0
.param control = 0.1

.param ramp_end = {seeded ? 0 : ramp}
.param stop     = {ramp_end + run}

.csparam vdd_cs   = {vdd}
.csparam ramp_cs  = {ramp_end}
.csparam stop_cs  = {stop}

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

.control
* ------------------------------------------------------------------------------
* Three starts
* ------------------------------------------------------------------------------

let case = 1
while case le 3
  set name = ramp_low
  if case eq 2
    set name = ramp_high
    alterparam control = 1.0
    reset
  end
  if case eq 3
    set name = seeded
    alterparam control = 0.1
    alterparam seeded = 1
    reset
  end
  let ramp_end = ramp_cs
  let stop = stop_cs
  tran 50p $&stop 0 50p

  echo "vdd $&vdd_cs" > startup_{$name}.plan
  echo "ramp_end $&ramp_end" >> startup_{$name}.plan
  echo "stop $&stop" >> startup_{$name}.plan
  set wr_vecnames
  set wr_singlescale
  option numdgt=12
  wrdata startup_{$name}.dat v(xdut.r0p) v(xdut.r0n) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
  let case = case + 1
end
.endc
.end
