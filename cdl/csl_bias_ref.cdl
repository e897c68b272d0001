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
MN1 D1 RO TAIL VSS sg13_lv_nmos w=3.64u l=1u ng=8
MN2 VBP VREF TAIL VSS sg13_lv_nmos w=4u l=1u ng=8
MP1 D1 D1 VDD VDD sg13_lv_pmos w=4u l=1u ng=2
MP2 VBP D1 VDD VDD sg13_lv_pmos w=4u l=1u ng=2
MT TAIL NC VSS VSS sg13_lv_nmos w=4u l=1u ng=8

* tail and VBC reference from V_REF
MNR QR VREF VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
MPR QR QR VDD VDD sg13_lv_pmos w=2u l=1u ng=1
MPC NC QR VDD VDD sg13_lv_pmos w=4u l=1u ng=2
MNC NC NC VSS VSS sg13_lv_nmos w=2u l=1u ng=4
MNV VBC NC VSS VSS sg13_lv_nmos w=12u l=1u ng=24
MPV VBC VBC VDD VDD sg13_lv_pmos w=0.9u l=0.26u ng=3

* start-up, VBP pull-down while RO is below 17/25 VDD (tap NB1)
MDA DNS RO DNT VSS sg13_lv_nmos w=1u l=1u ng=2
MDB DNM NB1 DNT VSS sg13_lv_nmos w=1u l=1.5u ng=2
MDT DNT NC VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
MDM DNM DNM VDD VDD sg13_lv_pmos w=1u l=1u ng=1
MDO DNS DNM VDD VDD sg13_lv_pmos w=1u l=1u ng=1
MDI DNY DNS VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
MDJ DNY DNS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
MDL DNL QR VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MDP DNG DNY DNL VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
MDN DNG DNY VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
MDC VDD DNG VDD VDD sg13_lv_pmos w=3u l=3u ng=1
MDK VBP DNG VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=3

* start-up, VBP pull-up while RO is above 19/25 VDD (tap NT6), or while
* the line current is above about twice its operating value
MUA UPM RO UPT VSS sg13_lv_nmos w=1u l=1.5u ng=2
MUB UPS NT6 UPT VSS sg13_lv_nmos w=1u l=1u ng=2
MUT UPT NC VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
MUM UPM UPM VDD VDD sg13_lv_pmos w=1u l=1u ng=1
MUO UPS UPM VDD VDD sg13_lv_pmos w=1u l=1u ng=1
MUS UPC VBP VDD VDD sg13_lv_pmos w=1u l=1u ng=1
MUR UPC NC VSS VSS sg13_lv_nmos w=1u l=0.84u ng=2
MUP UPQ UPS VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
MUQ UPG UPC UPQ VDD sg13_lv_pmos w=1u l=0.5u ng=1
MUN UPG UPS UPL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
MUG UPG UPC UPL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
MUL UPL NC VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
MUC VSS UPG VSS VSS sg13_lv_nmos w=2u l=4u ng=4
MUK VBP UPG VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1

* start-up, VBC pull-down while the VBC diode is starved
MVS VCS VBC VDD VDD sg13_lv_pmos w=0.3u l=0.52u ng=1
MVR VCS NC VSS VSS sg13_lv_nmos w=0.5u l=1.5u ng=1
MVP VCG VCS VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
MVN VCG VCS VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
MVK VBC VCG VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* decoupling
MCP VDD VBP VDD VDD sg13_lv_pmos w=12u l=8u ng=3
MCC VDD VBC VDD VDD sg13_lv_pmos w=3.48u l=2u ng=1
.ENDS
