* Baseband test chain

* Own supply, so the receiver's supply current stays its own
v_chain_supply chain_vdd 0 {vdd}
v_chain_bias_supply chain_bias_vdd 0 {vdd}
v_chain_reference_input chain_reference_vdd 0 {vdd}

* Bias with its own reference, en high
* The bias supply carries the bias and the current into iref, and the
* reference's input branch runs from its own source.
.include reference.inc
v_chain_en chain_en_drive 0 {vdd}
r_chain_en chain_en_drive chain_en 1k
x_chain_reference chain_iref chain_en chain_bias_vdd chain_reference_vdd 0 reference
x_chain_bias chain_iref chain_en chain_itail chain_idet chain_iinj chain_ib1 chain_ib2
+ chain_det_out chain_bias_vdd 0 bias

* Sink the oscillator and injection branches at their diode voltages
v_chain_itail chain_itail 0 0.45
v_chain_iinj chain_iinj 0 0.45

* Meter the branches that feed the detector and the baseband
v_chain_idet chain_idet chain_det_idet 0
v_chain_ib1 chain_ib1 chain_bb_ib1 0
v_chain_ib2 chain_ib2 chain_bb_ib2 0

* Detector with its gates at vdd through the coil, driven at the centre tap
* The core is placed whole, so the drawn detector and its wiring drive the
* baseband, and its oscillator is held off with itail at 0 V.
v_chain_centre chain_centre 0 dc {vdd} ac 1
x_chain_coil chain_outp chain_outn chain_centre coil
x_chain_core chain_outp chain_outn 0 0 0 0 0 0 chain_det_idet chain_det_out chain_vdd 0 core

* Baseband with settle low and the slicer load
r_chain_settle chain_settle 0 1k
x_chain_bb chain_det_out chain_out chain_det_idet chain_bb_ib1 chain_bb_ib2 chain_settle chain_en chain_vdd 0 bb
c_chain_slicer chain_out 0 1p

* Wire loads as in the receiver
x_chain_wires chain_outp chain_outn 0 chain_det_out chain_out chain_itail chain_det_idet
+ chain_iinj chain_bb_ib1 chain_bb_ib2 0 wire_loads
