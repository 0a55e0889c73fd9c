* mentank tank loads

* The output buffer with its divider flop, and the detector disarmed as it is once ready is
* high. Both follow the bench's enable node, tail_en, and run from a supply of their own so
* that the bench's vdd current is the core's alone.
Vload_supply vdd_load 0 {vdd}
Vload_ref load_ref_src 0 0.07
Rload_ref load_ref_src load_ref 1k
Xload_buf vdd_load 0 coil_p coil_n tail_en load_clk buffer
Xload_div load_q load_qn load_clk load_qn tail_en vdd_load 0 sg13g2_dfrbp_1
XCload_clk load_clk 0 cap_cmim w=2.0u l=2.0u m=1
Xload_det vdd_load 0 coil_p coil_n load_ref 0 load_outp load_outn detector
