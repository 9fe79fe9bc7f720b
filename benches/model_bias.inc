* Supply, reference and bias of a block deck

* Supply
v_supply vdd 0 {vdd}

* Reference current and enable
i_reference vdd iref 10u
v_en en 0 {vdd}

* Bias of every branch
x_bias iref en itail idet iinj ib1 ib2 det_out vdd 0 bias
