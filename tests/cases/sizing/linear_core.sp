* linear_core.sp   filter core of linear switches for the sizing model

* Stands in for the drawn filter_core under benches/tones.sp, which loads
* vout with the 100 fF of the port. Every value is a parameter of the run.

.subckt filter_core vin vout g0 g1 g2 g3 g4 g5 g6 g7 vdd vss
Rseries  vin   vout  {r_ohm}
Cx       vout  vss   {cx_ff * 1e-15}

S0       vout  c0    g0   vss  linear_switch
S1       vout  c1    g1   vss  linear_switch
S2       vout  c2    g2   vss  linear_switch
S3       vout  c3    g3   vss  linear_switch
S4       vout  c4    g4   vss  linear_switch
S5       vout  c5    g5   vss  linear_switch
S6       vout  c6    g6   vss  linear_switch
S7       vout  c7    g7   vss  linear_switch

C0       c0    vss   {c_pf * 1e-12}
C1       c1    vss   {c_pf * 1e-12}
C2       c2    vss   {c_pf * 1e-12}
C3       c3    vss   {c_pf * 1e-12}
C4       c4    vss   {c_pf * 1e-12}
C5       c5    vss   {c_pf * 1e-12}
C6       c6    vss   {c_pf * 1e-12}
C7       c7    vss   {c_pf * 1e-12}

* The switch turns at half supply, where the bench times its phases and
* their gap.
.model linear_switch sw vt={vdd / 2} vh=0 ron={ron_ohm} roff=1e12
.ends filter_core
.end
