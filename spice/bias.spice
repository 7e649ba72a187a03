* Bias block: constant-gm core, DAC reference V-to-I loop, ready
.subckt bias vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready pd pd_b vdd vss dac2_scale=0.896

Xcore vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready ref_gate ref_node nbias pd pd_b vdd vss bias_core dac2_scale={dac2_scale}
Xamp ref_gate ref_node vrefp nbias pd_b vdd vss bias_amp
* R_ref: two input banks in series, both gates on, so R_ref is exactly twice R_in with its
* switches; both gated ends sit at the middle node, near 0.8 V like the virtual grounds
Xref_upper ref_node ref_middle vss vdd vdd vss resistor_bank length=169
Xref_lower vrefn ref_middle vss vdd vdd vss resistor_bank length=169
.ends bias
