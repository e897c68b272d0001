* ------------------------------------------------------------------------------
* csl_inv_gv2_cascode.cdl    Gv 2 study inverter, cascoded source
* ------------------------------------------------------------------------------
.SUBCKT csl_inv_gv2_cascode A Y VDD VSS VBP VBC
*.PININFO A:I Y:O VDD:B VSS:B VBP:B VBC:B
MP X VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MC Y VBC X VDD sg13_lv_pmos w=2u l=0.13u ng=2
ML Y A VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MD Y Y VSS VSS sg13_lv_nmos w=0.3u l=0.53u ng=1
.ENDS
