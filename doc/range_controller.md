# Range controller

The range controller is not built yet. This page holds the rules that its design and bench must keep.

The second transimpedance range switches a parallel rsil and cap_cmim branch into each feedback path. A small controller at 1.2 V synchronises range_sel to clk, updates the range register, and drives data_valid low while the amplifier settles.

| port | direction | description |
|---|---|---|
| clk | input | 100 MHz at most |
| rst_n | input | asynchronous reset, active low |
| range_sel | input | asynchronous range request |
| data_valid | output | high when the output has settled in the present range |

## Settling mask

data_valid is low while rst_n is low. After rst_n is released, and after every change of the range register, the controller counts 8 clk cycles before it raises data_valid again. A range change during the count restarts it. At the highest clock rate of 100 MHz the count spans 80 ns, which covers the 60 ns settling limit of the specification with two cycles of margin for the synchroniser. A slower clock only lengthens the mask.
