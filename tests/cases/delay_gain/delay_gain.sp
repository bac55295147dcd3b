* delay_gain.sp   gain and op point of the delay cell at tt, 150 uA

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include delay_cell.spice
.temp 27
.param vdd=1.2 vsw=0.5 itail_ua=150

Vdd      vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Replica bias, as in benches/delay_cell.sp
* ------------------------------------------------------------------------------

Vrep     vdd vddrep 0
Vlow     vdd low {vsw}
Xrep     vdd low repp repn vpgrep vbnrep reptail vddrep 0 delay_cell
Epg      vpgrep pglast repn low 10
Vpglast  pglast 0 0.3
Hbn      vbnrep bnsum Vrep -1e4
Vbnref   bnsum bnlast {1e4 * itail_ua * 1e-6}
Vbnlast  bnlast 0 0.5

Vpg      vpg 0 0.3
Vbn      vbn 0 0.5

* ------------------------------------------------------------------------------
* Gain cell at the balanced level
* ------------------------------------------------------------------------------

Xbal     balp baln balp baln vpg vbn baltail vdd 0 delay_cell
Ecm      cm 0 balp 0 1
Vinp     inp cm dc 0 ac 0.5
Vinn     inn cm dc 0 ac -0.5
Xgain    inp inn outp outn vpg vbn tail vdd 0 delay_cell

.control
set num_threads=1

repeat 6
  op
  let vpgset = v(vpgrep)
  let vbnset = v(vbnrep)
  alter Vpglast dc = $&vpgset
  alter Vbnlast dc = $&vbnset
end
let itail = i(Vrep) * 1e6
echo "itail_ua = $&itail"

alter Vpg dc = $&vpgset
alter Vbn dc = $&vbnset
alter Epg gain = 0
alter Hbn gain = 0
alter Vbnref dc = 0

* Pair device M1 and load M3 on OUTN
op
let gm_pair = @n.xgain.xm1.nsg13_lv_nmos[gm]
let gds_pair = @n.xgain.xm1.nsg13_lv_nmos[gds]
let gds_load = @n.xgain.xm3.nsg13_lv_pmos[gds]
echo "gm_pair = $&gm_pair"
echo "gds_pair = $&gds_pair"
echo "gds_load = $&gds_load"

ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
echo "gain = $&gain"
.endc
.end
