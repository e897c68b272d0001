* ------------------------------------------------------------------------------
* csl_buf_x2.cdl    CSL buffer, an x1 stage into an x2 stage
* ------------------------------------------------------------------------------
.SUBCKT csl_buf_x2 A Y VDD VSS VBP VBC
*.PININFO A:I Y:O VDD:B VSS:B VBP:B VBC:B

* first stage, x1
MP1  X1  VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MC1  N   VBC X1  VDD sg13_lv_pmos w=2u l=0.13u ng=2
ML1  N   A   VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MD1  N   N   VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1

* second stage, two x1 bodies in parallel
MP2A X2A VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MC2A Y   VBC X2A VDD sg13_lv_pmos w=2u l=0.13u ng=2
ML2A Y   N   VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MD2A Y   Y   VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1
MP2B X2B VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MC2B Y   VBC X2B VDD sg13_lv_pmos w=2u l=0.13u ng=2
ML2B Y   N   VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MD2B Y   Y   VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1
.ENDS
