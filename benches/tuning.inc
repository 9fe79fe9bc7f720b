* Tuning voltage range

* Lowest vtune
* The varactors' gates ride on the tank, whose peak reaches about 1.39 V at
* ff_hot, so vtune stays at or above 0.2 V to keep their gate oxide within
* 1.32 V.
.param vtune_low=0.2
