* q_ideal.sp   filter core of ideal parts for the Q formula

* One thread a run. ngspice otherwise starts a thread for each core it may
* use, and on a shared machine those threads spin while other runs hold the
* cores.
.control
set num_threads=1
.endc

* ------------------------------------------------------------------------------
* Ideal filter core
* ------------------------------------------------------------------------------

* Stands in for the drawn filter_core under benches/tones.sp, which already
* loads vout with the 100 fF of the port. r_ohm and c_pf have no default here,
* so a run that does not set them fails.

.subckt filter_core vin vout g0 g1 g2 g3 g4 g5 g6 g7 vdd vss
Rseries  vin   vout  {r_ohm}

* Path nodes keep the names c0 to c7, because the tones bench sets their
* starting level through v(xfc.c0) and so on.
S0       vout  c0    g0   vss  ideal_switch
S1       vout  c1    g1   vss  ideal_switch
S2       vout  c2    g2   vss  ideal_switch
S3       vout  c3    g3   vss  ideal_switch
S4       vout  c4    g4   vss  ideal_switch
S5       vout  c5    g5   vss  ideal_switch
S6       vout  c6    g6   vss  ideal_switch
S7       vout  c7    g7   vss  ideal_switch

C0       c0    vss   {c_pf * 1e-12}
C1       c1    vss   {c_pf * 1e-12}
C2       c2    vss   {c_pf * 1e-12}
C3       c3    vss   {c_pf * 1e-12}
C4       c4    vss   {c_pf * 1e-12}
C5       c5    vss   {c_pf * 1e-12}
C6       c6    vss   {c_pf * 1e-12}
C7       c7    vss   {c_pf * 1e-12}

* The threshold sits at half supply, where the bench times its phases, so
* no two switches are ever on together.
.model ideal_switch sw vt={vdd / 2} vh=0 ron=1 roff=1e9
.ends filter_core
.end
