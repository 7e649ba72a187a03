* Seven-unit push-pull NRZ DAC
.subckt dac out_plus out_minus d0 d1 d2 d3 d4 d5 d6 d0_b d1_b d2_b d3_b d4_b d5_b d6_b iref half half_b pd pd_b vdd vss

Xbias iref pbias_a nbias_a pbias_b nbias_b pcasc ncasc half half_b pd pd_b vdd vss dac_bias

Xu0 out_plus out_minus d0 d0_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss dac_unit
Xu1 out_plus out_minus d1 d1_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss dac_unit
Xu2 out_plus out_minus d2 d2_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss dac_unit
Xu3 out_plus out_minus d3 d3_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss dac_unit
Xu4 out_plus out_minus d4 d4_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss dac_unit
Xu5 out_plus out_minus d5 d5_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss dac_unit
Xu6 out_plus out_minus d6 d6_b pbias_a nbias_a pbias_b nbias_b pcasc ncasc vdd vss dac_unit

* estimated wire loads
Cw1 out_plus vss 10f
Cw2 out_minus vss 10f
.ends dac
