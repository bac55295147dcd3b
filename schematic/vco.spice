* vco.spice   ring VCO with replica bias, tail reference and V-to-I

.include ota_n.spice
.include ota_p.spice

.subckt vco VCTRL IREF CK R0P R0N R1P R1N R2P R2N R3P R3N R4P R4N R5P R5N
+ R6P R6N R7P R7N VBN VDD VSS

* ------------------------------------------------------------------------------
* Ring, one crossed pair
* ------------------------------------------------------------------------------

X0   R7N R7P R0P R0N VPG VBN T0 VDD VSS delay_cell
X1   R0P R0N R1P R1N VPG VBN T1 VDD VSS delay_cell
X2   R1P R1N R2P R2N VPG VBN T2 VDD VSS delay_cell
X3   R2P R2N R3P R3N VPG VBN T3 VDD VSS delay_cell
X4   R3P R3N R4P R4N VPG VBN T4 VDD VSS delay_cell
X5   R4P R4N R5P R5N VPG VBN T5 VDD VSS delay_cell
X6   R5P R5N R6P R6N VPG VBN T6 VDD VSS delay_cell
X7   R6P R6N R7P R7N VPG VBN T7 VDD VSS delay_cell

* ------------------------------------------------------------------------------
* IREF mirror, gate filtered
* ------------------------------------------------------------------------------

XMI  IREF  IREF  VSS   VSS sg13_lv_nmos w=2u   l=2u    ng=1
XRG  IREF  IREFF VSS       rhigh        w=0.5u l=110u
XCG  IREFF VSS   VSS   VSS sg13_lv_nmos w=10u  l=10u   ng=1
XBN  IREF  HOLD  IREFF VSS sg13_lv_nmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Swing reference VDD - VSW, filtered to VDD
* ------------------------------------------------------------------------------

XRS  VDD   REF   VSS       rppd         w=0.5u l=46u
XMS  REF   IREFF VSS   VSS sg13_lv_nmos w=2u   l=2u    ng=1
XRF  REF   REFF  VSS       rhigh        w=0.5u l=110u
XCF  VDD   REFF            cap_cmim     w=36u  l=36u
XBP  REF   HOLDN REFF  VDD sg13_lv_pmos w=2u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Replica half-cell and its loop on VPG
* ------------------------------------------------------------------------------

XR   VDD VSS RDUM REPN VPG VBN RTAIL VDD VSS delay_cell
XA1  REPN  REFF  VPG   CS1 VDD VSS ota_n
XT1  CS1   IREFF VSS   VSS sg13_lv_nmos w=2u   l=2u    ng=1
XCPG VDD   VPG   VDD   VDD sg13_lv_pmos w=30u  l=20u   ng=1

* ------------------------------------------------------------------------------
* V-to-I with offset
* ------------------------------------------------------------------------------

XRD1 VCTRL DIV   VSS       rhigh        w=0.5u l=71u
XRD2 DIV   VSS   VSS       rhigh        w=0.5u l=30.5u
XMPB BIASP IREFF VSS   VSS sg13_lv_nmos w=2u   l=2u    ng=1
XMPD BIASP BIASP VDD   VDD sg13_lv_pmos w=4u   l=1u    ng=1
XA3  DIV   SRC   VG    BIASP VDD VSS ota_p
XCVG VG    VSS   VSS   VSS sg13_lv_nmos w=2u   l=2u    ng=1
XMV  PSUM  VG    SRC   VSS sg13_lv_nmos w=10u  l=0.5u  ng=2
XRV  SRC   VSS   VSS       rppd         w=2u   l=11u
XMO  PSUM  IREFF VSS   VSS sg13_lv_nmos w=1.2u l=2u    ng=1
XMPS PSUM  PSUM  VDD   VDD sg13_lv_pmos w=20u  l=1u    ng=4
XMPT TREF  PSUM  VDD   VDD sg13_lv_pmos w=20u  l=1u    ng=4

* ------------------------------------------------------------------------------
* Tail reference held at the replica tail voltage
* ------------------------------------------------------------------------------

* The replica tail voltage falls as VBN rises, through the replica loop, so
* the second input of the OTA is a positive path around this loop. It is
* low-pass filtered well below both loops' unity gain, where it made the two
* loops oscillate together.
XMT  TREF  VBN    VSS  VSS sg13_lv_nmos w=10u  l=0.5u  ng=2
XRT  RTAIL RTAILF VSS      rhigh        w=0.5u l=110u
XCT  RTAILF VSS   VSS  VSS sg13_lv_nmos w=8u   l=8u    ng=1
XA2  TREF  RTAILF VBN  CS2 VDD VSS ota_n
XT2  CS2   IREFF  VSS  VSS sg13_lv_nmos w=0.5u l=2u    ng=1
XCBN VBN   VSS    VSS  VSS sg13_lv_nmos w=20u  l=10u   ng=1
XCC  TREF  VBN             cap_cmim     w=26u  l=26u

* ------------------------------------------------------------------------------
* Start-up bypass, released once CK runs
* ------------------------------------------------------------------------------

XMD  HOLD  CK    VSS   VSS sg13_lv_nmos w=1u   l=0.13u ng=1
XMU  HOLD  VSS   VDD   VDD sg13_lv_pmos w=0.3u l=20u   ng=1
XCH  VDD   HOLD            cap_cmim     w=10u  l=10u
XIN  HOLDN HOLD  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP  HOLDN HOLD  VDD   VDD sg13_lv_pmos w=1u   l=0.13u ng=1
.ends vco
