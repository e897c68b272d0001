* ------------------------------------------------------------------------------
* csl_inv_gv5.cdl    Gv 5 study inverter, single M_P
* ------------------------------------------------------------------------------
* VBC is the template's line, joined to nothing in this cell.
.SUBCKT csl_inv_gv5 A Y VDD VSS VBP VBC
*.PININFO A:I Y:O VDD:B VSS:B VBP:B VBC:B
MP Y VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
ML Y A VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MD Y Y VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1
.ENDS
