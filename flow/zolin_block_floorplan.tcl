# zolin_block_floorplan.tcl    floorplan of the routed block, written by python -m zolin.block

set top           zolin_block
set site          zolin_site
set die_area      {0 0 189.12 63}
set core_area     {4.8 6.3 184.32 56.7}
set rail_width    0.44
set strap_width   1.2
set strap_spacing 2.4
set strap_pitch   24.96
set strap_offset  12.48
set fill_cells    {csl_fill_8 csl_fill_4 csl_fill_2 csl_fill_1}

# name cell x y orientation, lower left in um
set fixed {
  {bias csl_bias_ref 9.6 6.3 R0}
  {tap_0_0 csl_tap 4.8 6.3 R0}
  {tap_0_7 csl_tap 179.52 6.3 R0}
  {tap_1_0 csl_tap 4.8 12.6 MX}
  {tap_1_1 csl_tap 29.76 12.6 MX}
  {tap_1_2 csl_tap 54.72 12.6 MX}
  {tap_1_3 csl_tap 79.68 12.6 MX}
  {tap_1_4 csl_tap 104.64 12.6 MX}
  {tap_1_5 csl_tap 129.6 12.6 MX}
  {tap_1_6 csl_tap 154.56 12.6 MX}
  {tap_1_7 csl_tap 179.52 12.6 MX}
  {tap_2_0 csl_tap 4.8 18.9 R0}
  {tap_2_1 csl_tap 29.76 18.9 R0}
  {tap_2_2 csl_tap 54.72 18.9 R0}
  {tap_2_3 csl_tap 79.68 18.9 R0}
  {tap_2_4 csl_tap 104.64 18.9 R0}
  {tap_2_5 csl_tap 129.6 18.9 R0}
  {tap_2_6 csl_tap 154.56 18.9 R0}
  {tap_2_7 csl_tap 179.52 18.9 R0}
  {tap_3_0 csl_tap 4.8 25.2 MX}
  {tap_3_1 csl_tap 29.76 25.2 MX}
  {tap_3_2 csl_tap 54.72 25.2 MX}
  {tap_3_3 csl_tap 79.68 25.2 MX}
  {tap_3_4 csl_tap 104.64 25.2 MX}
  {tap_3_5 csl_tap 129.6 25.2 MX}
  {tap_3_6 csl_tap 154.56 25.2 MX}
  {tap_3_7 csl_tap 179.52 25.2 MX}
  {tap_4_0 csl_tap 4.8 31.5 R0}
  {tap_4_1 csl_tap 29.76 31.5 R0}
  {tap_4_2 csl_tap 54.72 31.5 R0}
  {tap_4_3 csl_tap 79.68 31.5 R0}
  {tap_4_4 csl_tap 104.64 31.5 R0}
  {tap_4_5 csl_tap 129.6 31.5 R0}
  {tap_4_6 csl_tap 154.56 31.5 R0}
  {tap_4_7 csl_tap 179.52 31.5 R0}
  {tap_5_0 csl_tap 4.8 37.8 MX}
  {tap_5_1 csl_tap 29.76 37.8 MX}
  {tap_5_2 csl_tap 54.72 37.8 MX}
  {tap_5_3 csl_tap 79.68 37.8 MX}
  {tap_5_4 csl_tap 104.64 37.8 MX}
  {tap_5_5 csl_tap 129.6 37.8 MX}
  {tap_5_6 csl_tap 154.56 37.8 MX}
  {tap_5_7 csl_tap 179.52 37.8 MX}
  {tap_6_0 csl_tap 4.8 44.1 R0}
  {tap_6_1 csl_tap 29.76 44.1 R0}
  {tap_6_2 csl_tap 54.72 44.1 R0}
  {tap_6_3 csl_tap 79.68 44.1 R0}
  {tap_6_4 csl_tap 104.64 44.1 R0}
  {tap_6_5 csl_tap 129.6 44.1 R0}
  {tap_6_6 csl_tap 154.56 44.1 R0}
  {tap_6_7 csl_tap 179.52 44.1 R0}
  {tap_7_0 csl_tap 4.8 50.4 MX}
  {tap_7_1 csl_tap 29.76 50.4 MX}
  {tap_7_2 csl_tap 54.72 50.4 MX}
  {tap_7_3 csl_tap 79.68 50.4 MX}
  {tap_7_4 csl_tap 104.64 50.4 MX}
  {tap_7_5 csl_tap 129.6 50.4 MX}
  {tap_7_6 csl_tap 154.56 50.4 MX}
  {tap_7_7 csl_tap 179.52 50.4 MX}
}
