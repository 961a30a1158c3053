.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt seiga_ctrl_cosim clk rst_n pd test_en gain0 gain1 gain2 gain3 en0 en1 en2 en3 sel0 sel1 sel2 sel3 test_busy test_done
+ macro_pd vddd vss

* INPUT BRIDGES
* Both thresholds at mid-supply, because a bridge between them outputs x and
* Icarus takes 0-x-1 as two rising clock edges
AIN [clk rst_n pd test_en gain3 gain2 gain1 gain0] [dclk drst_n dpd dtest_en dgain3 dgain2 dgain1 dgain0] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* LOGIC
* Ports in the order of the module, vectors MSB first. d_cosim only warns when
* the vvp file is missing and then holds every output low, so build it first.
ALOGIC [dclk drst_n dpd dtest_en dgain3 dgain2 dgain1 dgain0]
+ [den3 den2 den1 den0 dsel3 dsel2 dsel1 dsel0 dbusy ddone dmacro_pd] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/seiga_ctrl.vvp"] delay=100p

* OUTPUT BRIDGES
AOUT [den0 den1 den2 den3 dsel0 dsel1 dsel2 dsel3 dbusy ddone dmacro_pd]
+ [cen0 cen1 cen2 cen3 csel0 csel1 csel2 csel3 test_busy test_done cmacro_pd] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* DRIVERS
XBEN0 en0 cen0 vddd vss sg13g2_buf_2
XBEN1 en1 cen1 vddd vss sg13g2_buf_2
XBEN2 en2 cen2 vddd vss sg13g2_buf_2
XBEN3 en3 cen3 vddd vss sg13g2_buf_2
XBSEL0 sel0 csel0 vddd vss sg13g2_buf_2
XBSEL1 sel1 csel1 vddd vss sg13g2_buf_2
XBSEL2 sel2 csel2 vddd vss sg13g2_buf_2
XBSEL3 sel3 csel3 vddd vss sg13g2_buf_2
XBPD macro_pd cmacro_pd vddd vss sg13g2_buf_2

* ROUTES TO THE MACRO
XCWEN0 en0 vss cparasitic c=50f
XCWEN1 en1 vss cparasitic c=50f
XCWEN2 en2 vss cparasitic c=50f
XCWEN3 en3 vss cparasitic c=50f
XCWSEL0 sel0 vss cparasitic c=50f
XCWSEL1 sel1 vss cparasitic c=50f
XCWSEL2 sel2 vss cparasitic c=50f
XCWSEL3 sel3 vss cparasitic c=50f
XCWPD macro_pd vss cparasitic c=50f
.ends seiga_ctrl_cosim
