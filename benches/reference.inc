* Reference current gated by en

* A PMOS mirror from vdd feeds iref, so the pin sees a source with real
* compliance that stops with en low, as the receiver asks of its host. The
* output device sits alone on its supply node, so the current of that node
* is the current into iref. The input branch and its switch run from a
* second supply node. The input current itself is ideal and follows en.
.subckt reference iref en output_vdd input_vdd vss current=10u

* Input current, on while en is high
b_input mirror vss i = {current} * min(max(v(en, vss) / {vdd}, 0), 1)

* Input diode and output, 1:1
* Wide and short, so the output stays saturated with iref at its diode
* voltage from a 0.9 V supply.
x_input mirror mirror input_vdd input_vdd sg13_lv_pmos w=10u l=1u ng=5
x_output iref mirror output_vdd output_vdd sg13_lv_pmos w=10u l=1u ng=5

* Pull the mirror gates to vdd with en low
x_off mirror en input_vdd input_vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends reference
