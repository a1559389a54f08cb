.subckt ctrl_io VDD VSS RST_N_IN TEST_MODE_IN START_IN STROBE_IN TEST_SEL_IN PCHG_N SEL PD TRIP_HI TRIP_LO TRIP_RAW BUSY DONE SDO

* input buffers
* Tester pins go straight to the bridge. A kit buffer there loads nothing of the core, and its edges
* cost two in five timepoints of a conversion.
xbuf_trip_hi trip_hi_buf   TRIP_HI      VDD VSS sg13g2_buf_1
xbuf_trip_lo trip_lo_buf   TRIP_LO      VDD VSS sg13g2_buf_1

* count clock held low
xtie_clk clk_tie VDD VSS sg13g2_tielo

* analog to digital
* A single threshold keeps the bridges from passing x, which Verilog would take as an extra clock edge.
abridge_in [clk_tie RST_N_IN START_IN TEST_MODE_IN STROBE_IN TEST_SEL_IN trip_hi_buf trip_lo_buf]
+ [clk_d rst_n_d start_d test_mode_d strobe_d test_sel_d trip_hi_d trip_lo_d] ctrl_io_adc
.model ctrl_io_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller
actrl [clk_d rst_n_d start_d test_mode_d strobe_d test_sel_d trip_hi_d trip_lo_d]
+ [pchg_n_d sel_d pd_d busy_d done_d
+  code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  overflow_d trip_raw_d sdo_d] ctrl_io_cosim
.model ctrl_io_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ll_ctrl.vvp"]

* digital to analog
abridge_out [pchg_n_d sel_d pd_d trip_raw_d busy_d done_d sdo_d]
+ [pchg_n_bridge sel_bridge pd_bridge trip_raw_bridge BUSY DONE SDO] ctrl_io_dac
.model ctrl_io_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

* output buffers
* busy, done and sdo are read only by the tester, so they come from the bridge unbuffered.
xbuf_pchg_n   PCHG_N   pchg_n_bridge   VDD VSS sg13g2_buf_2
xbuf_sel_out  SEL      sel_bridge      VDD VSS sg13g2_buf_2
xbuf_pd       PD       pd_bridge       VDD VSS sg13g2_buf_1
xbuf_trip_raw TRIP_RAW trip_raw_bridge VDD VSS sg13g2_buf_2

.ends ctrl_io
