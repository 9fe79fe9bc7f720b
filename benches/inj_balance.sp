rustle injection stage output balance

.include ../build/netlist/inj.spice

* Bias current that bias sends to iinj
v_supply vdd 0 {vdd}
i_bias vdd ibias 5u

* Both outputs held at the tank's DC level
* Each output in turn carries the test signal, so its admittance at the
* carrier gives the capacitance that inj adds to that tank node.
v_gate gate 0 0
v_outp outp 0 dc {vdd} ac 1
v_outn outn 0 dc {vdd} ac 0
x_dut gate outp outn ibias vdd 0 inj

.control
set num_threads=1

* Capacitance on outp
ac lin 1 2.44g 2.44g
let outp_ff = -imag(i(v_outp)) / (2 * pi * 2.44e9) * 1e15
echo "outp_ff = $&outp_ff"

* Capacitance on outn
alter v_outp ac=0
alter v_outn ac=1
ac lin 1 2.44g 2.44g
let outn_ff = -imag(i(v_outn)) / (2 * pi * 2.44e9) * 1e15
echo "outn_ff = $&outn_ff"

* Difference between the tank nodes
let imbalance_ff = abs(ac2.outn_ff - ac1.outp_ff)
echo "imbalance_ff = $&imbalance_ff"

* Current of the balance dummy
op
let dummy_ua = -i(v_outn) * 1e6
echo "dummy_ua = $&dummy_ua"
.endc

.end
