* current.sp   supply current written as benches/current.sp writes it

* ------------------------------------------------------------------------------
* Clock and load
* ------------------------------------------------------------------------------

* Phase 0 at 400 MHz and 3 mA drawn from Vdd
.subckt fake vdd
Vg0    g0  0 pulse(0 1.2 0.95n 100p 100p 1.15n 2.5n)
Rload  vdd 0 400
.ends fake

Xdut   vdd fake
Vdd    vdd 0 1.2

.control
set num_threads=1
tran 50p 62n 0 50p

echo "fo_mhz 400" > current.plan
echo "vdd 1.2" >> current.plan
echo "from 5e-10" >> current.plan
echo "to 6.05e-08" >> current.plan
set wr_vecnames
set wr_singlescale
option numdgt=12
wrdata current.dat v(xdut.g0) i(Vdd)
.endc
.end
