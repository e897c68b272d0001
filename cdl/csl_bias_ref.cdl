* ------------------------------------------------------------------------------
* csl_bias_ref.cdl    replica bias of the VBP and VBC lines
* ------------------------------------------------------------------------------
.SUBCKT csl_bias_ref VDD VSS VBP VBC
*.PININFO VDD:B VSS:B VBP:B VBC:B

* divider, V_REF = 18/25 of VDD
XR1 VDD NT1 VDD rppd w=0.5u l=5u
XR2 NT1 NT2 VDD rppd w=0.5u l=5u
XR3 NT2 NT3 VDD rppd w=0.5u l=5u
XR4 NT3 NT4 VDD rppd w=0.5u l=5u
XR5 NT4 NT5 VDD rppd w=0.5u l=5u
XR6 NT5 NT6 VDD rppd w=0.5u l=5u
XR7 NT6 VREF VDD rppd w=0.5u l=5u
XR8 VREF NB1 VDD rppd w=0.5u l=5u
XR9 NB1 NB2 VDD rppd w=0.5u l=5u
XR10 NB2 NB3 VDD rppd w=0.5u l=5u
XR11 NB3 NB4 VDD rppd w=0.5u l=5u
XR12 NB4 NB5 VDD rppd w=0.5u l=5u
XR13 NB5 NB6 VDD rppd w=0.5u l=5u
XR14 NB6 NB7 VDD rppd w=0.5u l=5u
XR15 NB7 NB8 VDD rppd w=0.5u l=5u
XR16 NB8 NB9 VDD rppd w=0.5u l=5u
XR17 NB9 NB10 VDD rppd w=0.5u l=5u
XR18 NB10 NB11 VDD rppd w=0.5u l=5u
XR19 NB11 NB12 VDD rppd w=0.5u l=5u
XR20 NB12 NB13 VDD rppd w=0.5u l=5u
XR21 NB13 NB14 VDD rppd w=0.5u l=5u
XR22 NB14 NB15 VDD rppd w=0.5u l=5u
XR23 NB15 NB16 VDD rppd w=0.5u l=5u
XR24 NB16 NB17 VDD rppd w=0.5u l=5u
XR25 NB17 VSS VDD rppd w=0.5u l=5u

* replica x1 stage with its input at VSS
MRP RX VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2
MRC RO VBC RX VDD sg13_lv_pmos w=2u l=0.13u ng=2
MRL RO VSS VSS VSS sg13_lv_nmos w=1u l=0.88u ng=2
MRD RO RO VSS VSS sg13_lv_nmos w=0.3u l=1.32u ng=1

* amplifier; MN1 is 9 % narrower, which sets the replica about 6 mV above V_REF
MN1 D1 RO TAIL VSS sg13_lv_nmos w=1.82u l=1u ng=4
MN2 VBP VREF TAIL VSS sg13_lv_nmos w=2u l=1u ng=4
MP1 D1 D1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
MP2 VBP D1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
MT TAIL NC VSS VSS sg13_lv_nmos w=2u l=1u ng=4

* copy of I, tail and cascode bias
MPC NC VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1
MNC NC NC VSS VSS sg13_lv_nmos w=2u l=1u ng=4
MNV VBC NC VSS VSS sg13_lv_nmos w=4u l=1u ng=8
MPV VBC VBC VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1

* start-up
MSP S VSS VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1
MSN S NC VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
MSK VBP S VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1

* decoupling
MCP VDD VBP VDD VDD sg13_lv_pmos w=4u l=8u ng=1
MCC VDD VBC VDD VDD sg13_lv_pmos w=3.48u l=2u ng=1
.ENDS
