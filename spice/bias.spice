* Bias block: constant-gm core, DAC reference V-to-I loop, ready
.subckt bias vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready pd pd_b vdd vss dac2_scale=0.896

Xcore vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready ref_gate ref_node nbias pd pd_b vdd vss bias_core dac2_scale={dac2_scale}
Xamp ref_gate ref_node vrefp nbias pd_b vdd vss bias_amp
* R_ref built like the input bank, both gates on; gated end at vrefn
Xref ref_node vrefn vss vdd vdd vss resistor_bank length=340
.ends bias
