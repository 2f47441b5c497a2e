# Range controller

The range controller selects the transimpedance range of the tia and tells the next stage when the output can be used. It synchronises range_sel to clk, holds the range register that drives the level shifter of the second-range switches, and drives data_valid low while the amplifier settles. It is synthesisable SystemVerilog (rtl/range_ctrl.sv) built from the kit's standard cells on the 1.2 V supply vddl.

| port | direction | description |
|---|---|---|
| clk | input | 100 MHz at most |
| rst_n | input | asynchronous reset, active low |
| range_sel | input | asynchronous range request, 1 for the second range |
| range | output | range register, 1 switches the second feedback branch in |
| data_valid | output | high when the output has settled in the present range |

## Timing

rst_n clears every register at once. Its release passes two flip-flops, so that every register leaves reset on the same clk edge. range_sel passes a two-stage synchroniser, and the range register takes the new value on the third rising clk edge after range_sel changes (two to three cycles, depending on where the change falls). data_valid falls on the same edge.

| event | data_valid |
|---|---|
| rst_n low | low |
| rst_n released | rises on the 10th rising clk edge (2 for the reset synchroniser, 8 for the mask) |
| range register changes | falls on that edge, rises 8 clk edges later |
| range register changes again during the count | the count restarts |

At the highest clock rate of 100 MHz the mask spans 80 ns, which covers the settling limit of 60 ns. A slower clock only lengthens the mask. Both outputs come straight from flip-flops, so they do not glitch.

## Verification

| run | what it shows |
|---|---|
| `signoff run signoff/inctia.toml`, bench range_logic | Icarus runs benches/range_ctrl_tb.sv around a model of the amplifier that takes 60 ns to settle after each range change, at 100, 73 and 25 MHz with range_sel changing at seeded random times, and counts every data_valid that is high while the model has not settled or that misses the 8-cycle mask. benches/range_ctrl_reset_tb.sv counts outputs that are unknown after reset. |
| `signoff run signoff/inctia.toml`, bench range_flow | scripts/range_flow.tcl runs the stock OpenROAD flow for ihp-sg13g2 on the controller and reads the routing violations and the setup and hold slack at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. |
| `signoff run signoff/inctia.toml`, bench tia_function | ngspice runs the flow's netlist (6_final.v, converted by scripts/verilog_spice.tcl) on the kit's standard-cell transistors with the whole amplifier at every corner, and measures data_valid against the output's settling at each range change. |

range_sel and rst_n are asynchronous. The constraints give them a 2 ns bound on their delay into the first synchroniser stage and no hold check.
