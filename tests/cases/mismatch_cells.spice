* mismatch_cells.spice    test input of tests/test_study_mismatch.py
* An x1 stage and a shortened bias slice in the form that signoff extract
* writes: the x1's devices and one wiring capacitance as extracted on
* commit 8941a3b, and of the bias slice a pair device, the replica's M_D,
* M_L and one M_P finger.

.subckt csl_inv_x1 A Y VDD VSS VBP VBC
X0 Y VBC x VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 Y A VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X2 x VBC Y VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 VSS Y Y VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=2.5u pre_layout=0
X5 x VBP VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
Cw0 A VBC 1.04e-18
.ends csl_inv_x1

.subckt csl_bias_ref VDD VSS VBP VBC
X1 VSS nc VBC VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1u pre_layout=0
X9 ro ro VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=2.5u pre_layout=0
X12 ro VSS VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X22 VDD VBP rx VDD sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
.ends csl_bias_ref
