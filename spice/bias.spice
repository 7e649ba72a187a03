* Bias block: constant-gm core, DAC reference V-to-I loop, ready
.subckt bias vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready drive gate pd pd_b vdd vss dac2_scale=0.9475

* drive, the V-to-I amplifier's output, and gate, the reference mirror gates, are joined
* by the level above; the stability bench breaks the loop there
Xcore vrefp vrefn vcm ibias_op1 ibias_op2 ibias_quant iref_dac1 iref_dac2 ready balanced gate ref_node nbias pd pd_b vdd vss bias_core dac2_scale={dac2_scale}
Xamp drive balanced ref_node vrefp nbias pd_b vdd vss bias_amp
* R_ref: two input banks in series, both gates on, so R_ref is exactly twice R_in with its
* switches; both gated ends sit at the middle node, near 0.8 V like the virtual grounds
Xref_upper ref_node ref_middle vss vdd vdd vss resistor_bank length=169
Xref_lower vrefn ref_middle vss vdd vdd vss resistor_bank length=169
.ends bias
