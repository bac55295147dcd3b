* cml2cmos.spice   CML-to-CMOS converter with true and complement outputs

* Two equal mirror-load amplifiers with crossed inputs share one tail, so
* that Q and QN come through identical paths. Their outputs swing from
* about VDD - VGS to VDD, so the output inverters are skewed high.
.subckt cml2cmos INP INN Q QN VBN VDD VSS
XM1  DA INN CT  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XM2  YA INP CT  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XM3  DA DA  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XM4  YA DA  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XM5  DB INP CT  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XM6  YB INN CT  VSS sg13_lv_nmos w=2u  l=0.13u ng=1
XM7  DB DB  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XM8  YB DB  VDD VDD sg13_lv_pmos w=1u  l=0.13u ng=1
XM9  CT VBN VSS VSS sg13_lv_nmos w=8u  l=0.5u  ng=2
XM10 Q  YA  VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1
XM11 Q  YA  VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=1
XM12 QN YB  VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1
XM13 QN YB  VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=1
.ends cml2cmos
