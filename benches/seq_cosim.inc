* Sequencer in d_cosim
.subckt hohlo_seq VPWR VGND PD CLK32 BIAS_EN VCO_EN DIV_RST LO_READY
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Ain [PD CLK32] [pd_d clk_d] seq_in
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/hohlo_seq.vvp"]
Aseq [pd_d clk_d] [bias_d vco_d rst_d ready_d] seq_rtl
* Give the outputs the 100 ps edges of a kit flop, because a 10 ps edge kicks
* LO_READY below VSS through the output buffer.
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p)
Aout [bias_d vco_d rst_d ready_d] [BIAS_EN VCO_EN DIV_RST LO_READY] seq_out
.ends hohlo_seq
