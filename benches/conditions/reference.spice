* ----------------------------------------------------------------------------
* reference.spice    bench reference current with its source impedance
* ----------------------------------------------------------------------------

.subckt diaxtal_reference iref
Iref iref 0 1u
Rsrc iref 0 100Meg
Csrc iref 0 1p
.ends

* for power-up benches, ramped with the supply
* A fixed 1 uA into an unpowered mirror would drive iref to -100 V through Rsrc.
.subckt diaxtal_reference_ramp iref
Iref iref 0 PWL(0 0 1u 1u)
Rsrc iref 0 100Meg
Csrc iref 0 1p
.ends
