* ---------------------------------------------------------------------------
* sar.spice : offset-search logic in Icarus, bridged to the channel
* ---------------------------------------------------------------------------
* The compiled model is build/rtl/ennlux_sar.vvp (make rtl). Icarus runs
* once a process: a second instance crashes ngspice, and a second transient
* finds the model spent, so place this subcircuit once and run one transient.
* Forced codes are stepped through load and code_in within that transient.
* The outputs switch between 0 V and supply, so vss must be the ground node.
* Every output must drive a kit cell to avoid a stalled timestep.

.subckt ennlux_sar_logic vdd vss clk rst_n comp load
+ ci0 ci1 ci2 ci3 ci4 ci5 d0 d1 d2 d3 d4 d5 comp_en done
+ supply=1.8

* inputs
ain  [clk rst_n comp load ci5 ci4 ci3 ci2 ci1 ci0]
+    [dclk drst_n dcomp dload dci5 dci4 dci3 dci2 dci1 dci0] sar_in

* logic, ports in the module's order and buses MSB first
alogic [dclk drst_n dcomp dload dci5 dci4 dci3 dci2 dci1 dci0]
+      [dd5 dd4 dd3 dd2 dd1 dd0 dcomp_en ddone] sar_rtl

* outputs
aout [dd5 dd4 dd3 dd2 dd1 dd0 dcomp_en ddone]
+    [d5 d4 d3 d2 d1 d0 comp_en done] sar_out

.model sar_in  adc_bridge in_low={supply/2}  in_high={supply/2}
+                         rise_delay=10p     fall_delay=10p
.model sar_rtl d_cosim    simulation="ivlng" delay=200p
+                         sim_args=["$ROOT/build/rtl/ennlux_sar.vvp"]
.model sar_out dac_bridge out_low=0          out_high={supply}
+                         out_undef={supply/2}
+                         t_rise=100p        t_fall=100p
.ends ennlux_sar_logic
