* delay_cell.sp   gain, ring frequency and delay of the delay cell

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

.param itail_ua=250 vsw=0.5

Vdd      vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------

* Both loops are linear and ideal. They hold in op only, so the control section
* moves their results to Vpg and Vbn and opens them before the transient.
Vrep     vdd vddrep 0
Vlow     vdd low {vsw}
Xrep     vdd low repp repn vpgrep vbnrep reptail vddrep 0 delay_cell

* VPG = last VPG + 10 (OUTN - (VDD - VSW))
Epg      vpgrep pglast repn low 10
Vpglast  pglast 0 0.3

* VBN = last VBN + 10 kOhm (itail - replica current)
Hbn      vbnrep bnsum Vrep -1e4
Vbnref   bnsum bnlast {1e4 * itail_ua * 1e-6}
Vbnlast  bnlast 0 0.5

* Bias of the cells under test
Vpg      vpg 0 0.3
Vbn      vbn 0 0.5

* ------------------------------------------------------------------------------
* Small-signal gain
* ------------------------------------------------------------------------------

Xbal     balp baln balp baln vpg vbn baltail vdd 0 delay_cell
Ecm      cm 0 balp 0 1
Vinp     inp cm dc 0 ac 0.5
Vinn     inn cm dc 0 ac -0.5
Xgain    inp inn outp outn vpg vbn tail vdd 0 delay_cell

* ------------------------------------------------------------------------------
* Ring of eight
* ------------------------------------------------------------------------------

X1       r1p r1n r2p r2n vpg vbn t1 vdd 0 delay_cell
X2       r2p r2n r3p r3n vpg vbn t2 vdd 0 delay_cell
X3       r3p r3n r4p r4n vpg vbn t3 vdd 0 delay_cell
X4       r4p r4n r5p r5n vpg vbn t4 vdd 0 delay_cell
X5       r5p r5n r6p r6n vpg vbn t5 vdd 0 delay_cell
X6       r6p r6n r7p r7n vpg vbn t6 vdd 0 delay_cell
X7       r7p r7n r8p r8n vpg vbn t7 vdd 0 delay_cell
X8       r8p r8n r1n r1p vpg vbn t8 vdd 0 delay_cell

.ic v(r1p)={vdd} v(r1n)={vdd - vsw}

.control

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Epg has a gain of 10 only. From 100 up, op can settle on a false solution
* with tens of volts on VPG, held there by the gate current of the loads. Each
* op starts the loops from the last solution, so six passes leave no error.
repeat 6
  op
  let vpgset = v(vpgrep)
  let vbnset = v(vbnrep)
  alter Vpglast dc = $&vpgset
  alter Vbnlast dc = $&vbnset
end
let itail = i(Vrep) * 1e6
echo "itail_ua = $&itail"
echo "vpg_v = $&vpgset"
echo "vbn_v = $&vbnset"

* The ring runs for a time scaled by 1.4 ns per mA of tail current, at least
* 1.5 times its period on the schematic at tt. It settles for 3 such periods
* and leaves room for 22. Shell variables carry the times, because vectors stay
* behind in the plot of this op.
let period = 1.4e-12 / i(Vrep)
let tsettle = 3 * period
let tstop = 25 * period
set tsettle = $&tsettle
set tstop = $&tstop

* Open loops, the replica held at its bias
alter Vpg dc = $&vpgset
alter Vbn dc = $&vbnset
alter Epg gain = 0
alter Hbn gain = 0
alter Vbnref dc = 0

* ------------------------------------------------------------------------------
* Gain at the balanced level
* ------------------------------------------------------------------------------

op
let vtail = v(tail)
echo "vtail_v = $&vtail"

ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
echo "gain = $&gain"

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

tran 10p $tstop 0 10p

let vring = v(r1p) - v(r1n)
let vin = v(r4p) - v(r4n)
let vout = v(r5p) - v(r5n)

meas tran outmax max v(r5p) from=$tsettle to=$tstop > /dev/null
meas tran outmin min v(r5p) from=$tsettle to=$tstop > /dev/null
meas tran ringmax max vring from=$tsettle to=$tstop > /dev/null
meas tran ringmin min vring from=$tsettle to=$tstop > /dev/null
let swing = outmax - outmin
let ringpp = ringmax - ringmin
echo "swing_v = $&swing"

* Rising crossings after settling, counted on the samples. The measures below
* run only where the ring swings and has crossings enough for them, so none
* can fail.
let up = vring gt 0
let last = length(up) - 1
let rises = up[1,last] * (1 - up[0,last - 1]) * (time[1,last] gt $tsettle)
let count = mean(rises) * last

let fring = 0
let delay = 0
let delay2 = 0
if count gt 21.5 and ringpp gt 0.1
  meas tran tfirst when vring=0 rise=1 td=$tsettle > /dev/null
  meas tran tlast when vring=0 rise=21 td=$tsettle > /dev/null
  let fring = 20 / (tlast - tfirst)
  let delay = 1 / (16 * fring)

  * Cell X4, from each input crossing to the output crossing that follows it
  meas tran tstart when vin=0 rise=1 td=$&tfirst > /dev/null
  let total = 0
  let edge = 1
  while edge le 20
    meas tran tinrise when vin=0 rise=$&edge td=$&tfirst > /dev/null
    meas tran toutrise when vout=0 rise=$&edge td=$&tstart > /dev/null
    meas tran tinfall when vin=0 fall=$&edge td=$&tstart > /dev/null
    meas tran toutfall when vout=0 fall=$&edge td=$&tstart > /dev/null
    let total = total + toutrise - tinrise + toutfall - tinfall
    let edge = edge + 1
  end
  let delay2 = total / 40
end

let fring_mhz = fring / 1e6
let delay_ps = delay * 1e12
let delay2_ps = delay2 * 1e12
echo "f_ring_mhz = $&fring_mhz"
echo "delay_ps = $&delay_ps"
echo "delay2_ps = $&delay2_ps"
.endc
.end
