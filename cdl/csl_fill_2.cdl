* ------------------------------------------------------------------------------
* csl_fill_2.cdl    fill of two sites, rails, wells and lines
* ------------------------------------------------------------------------------
.SUBCKT csl_fill_2 VDD VSS VBP VBC
*.PININFO VDD:B VSS:B VBP:B VBC:B
.ENDS
