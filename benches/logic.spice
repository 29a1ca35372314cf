* ------------------------------------------------------------------------------
* logic.spice    control logic co-simulated on its gate netlist
* ------------------------------------------------------------------------------

* The gate netlist runs in Icarus Verilog through d_cosim. On the cells' own
* transistors chan_tran took 15 minutes a corner against 1 minute without them.
* The input bridge has one threshold at half the supply, because a band between
* two thresholds reads as unknown, and an unknown clock sets every flip-flop to
* unknown. The output bridge drives the channel's control pins rail to rail
* with 1 ns edges, and the channel's own 1 kOhm resistors lie between them and
* the pins. Vectors run MSB first, as the ports do.
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl_gates.vvp"]
ain   [clk_in rst_n g_in3 g_in2 g_in1 g_in0 sel_in] [dclk drst dg3 dg2 dg1 dg0 dsel] logic_in
actrl [dclk drst dg3 dg2 dg1 dg0 dsel] [qg3 qg2 qg1 qg0 qsel qsettle] ctrl_gates
aout  [qg3 qg2 qg1 qg0 qsel qsettle] [g3d g2d g1d g0d seld setd] logic_out

* ---- logic inputs through 1 kOhm ---------------------------------------------------
rq0   q0d   g_in0  1k
rq1   q1d   g_in1  1k
rq2   q2d   g_in2  1k
rq3   q3d   g_in3  1k
rqsel qseld sel_in 1k
rrst  rstd  rst_n  1k
rclk  clk   clk_in 1k
