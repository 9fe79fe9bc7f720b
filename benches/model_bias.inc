* Supply, reference and bias of a block deck

* Supply
v_supply vdd 0 {vdd}

* Reference current gated by en
.include reference.inc
v_reference vdd_reference 0 {vdd}
v_reference_input vdd_reference_input 0 {vdd}
x_reference iref en vdd_reference vdd_reference_input 0 reference

* Enable
v_en en 0 {vdd}

* Bias of every branch
x_bias iref en itail idet iinj ib1 ib2 det_out vdd 0 bias
