* ------------------------------------------------------------------------------
* csl_fill_1.cdl    fill of one site, rails, wells and lines
* ------------------------------------------------------------------------------
.SUBCKT csl_fill_1 VDD VSS VBP VBC
*.PININFO VDD:B VSS:B VBP:B VBC:B
.ENDS
