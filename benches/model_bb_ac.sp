rustle baseband response through the detector

* Corner and cells, written by the model bench beside the run
.include corner.inc

* Detector and baseband with their own bias, as the ook bench takes the gain
.include baseband_chain.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let quiescent = v(chain_out)
echo "bb_quiescent = $&quiescent"
ac dec 40 10 100meg
let gain = mag(v(chain_out) / v(chain_det_out))
wrdata bb_gain.txt gain
.endc

.end
