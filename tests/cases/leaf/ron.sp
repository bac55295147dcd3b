* ron.sp   on-resistance of a plain 30 um switch at tt, schematic level

.lib cornerMOSlv.lib mos_tt
Xm    swd vdd sws 0 sg13_lv_nmos w=30u l=0.13u ng=5
Vdd   vdd 0 1.2
Vs    sws 0 0.3
Vd    swd 0 0.301

.control
set num_threads=1
op
let ron = 0.001 / abs(i(Vd))
echo "ron_ohm = $&ron"
.endc
.end
