* ------------------------------------------------------------------------------
* csl2cmos_x1.cdl    CSL to full-swing CMOS level restorer
* ------------------------------------------------------------------------------
.SUBCKT csl2cmos_x1 A Y VDD VSS VBP VBC
*.PININFO A:I Y:O VDD:B VSS:B VBP:B VBC:B

* input stage, x1, A to AN
MP0  X0 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MC0  AN VBC X0  VDD sg13_lv_pmos w=2u l=0.13u ng=2
ML0  AN A   VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MD0  AN AN  VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1

* branch on AN, which conducts while A is low; its output is not used
MP1  X1 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MC1  N2 VBC X1  VDD sg13_lv_pmos w=2u l=0.13u ng=2
MIL1 N2 AN  VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MID1 N2 AN  VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1

* branch on A, M_I is a copy of M_L and of M_D with their gates joined
MP2  X2 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MC2  N1 VBC X2  VDD sg13_lv_pmos w=2u l=0.13u ng=2
MIL2 N1 A   VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MID2 N1 A   VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1

* output inverter
MPO  Y  N1  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
MNO  Y  N1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ENDS
