* Lumped coil, match inductor and wire loads

* Tank coil, 8 nH differential, Q 12 at 2.44 GHz
* Each half is 4 nH with 5.1 ohm, so wL/R = 2 pi 2.44G 8n / 10.2 = 12.0.
* The halves are left uncoupled, which keeps the differential inductance at
* 8 nH and gives the common mode 4 nH to the centre tap.
.subckt coil outp outn centre
l_plus outp series_plus 4n
r_plus series_plus centre 5.1
l_minus outn series_minus 4n
r_minus series_minus centre 5.1
.ends coil

* Match inductor, Q 12 at 2.44 GHz
* 9.6 nH sets the series arm of the L match to the injection gate and also
* cancels the 2 pF DC-blocking MIM inside inj.
.subckt match_coil pad gate inductance=9.6n
.param resistance={2*3.14159265*2.44e9*inductance/12}
l_series pad series {inductance}
r_series series gate {resistance}
.ends match_coil

* Wire loads on block ports
* Routing is estimated at 0.1 fF/um of Metal2 to Metal4 over the distances
* of the floorplan. A MIM bottom plate adds an estimated 0.008 fF/um2 of its
* area to the port that carries it, because the kit's cap_cmim model has no
* plate-to-substrate capacitance. The drawn core's own wiring and MIM plates
* come from its extraction, so only the routes from its ports stay here.
* Each tank node carries 8 fF of route to the coil and inj. The gate net
* carries 30 fF of route and the 11 fF plate of the 2 pF DC-blocking MIM.
* det_out carries 10 fF of route to bb and the 53 fF plate of the first
* baseband coupling MIM. The second coupling MIM's 27 fF plate sits on the
* first stage's drain inside bb, where with the 4 kohm load it makes a pole
* near 1.4 GHz, so it is left out.
.subckt wire_loads outp outn gate det_out bb_out itail idet iinj ib1 ib2 vss
c_outp outp vss 8f
c_outn outn vss 8f
c_gate gate vss 41f
c_det_out det_out vss 63f
c_bb_out bb_out vss 10f
c_itail itail vss 10f
c_idet idet vss 10f
c_iinj iinj vss 10f
c_ib1 ib1 vss 10f
c_ib2 ib2 vss 10f
.ends wire_loads
