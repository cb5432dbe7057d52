* ----------------------------------------------------------------------------
* crystal.spice    crystal models for the benches
* ----------------------------------------------------------------------------

* real 12 MHz crystal (fs 11.968 MHz, Q 150,400)
.subckt diaxtal_crystal_real a b
Lk a m1 24m
Ck m1 m2 7.368f
Rk m2 b 12
C0 a b 4p
.ends

* scaled arm, Q 200 at 12 MHz with rk and C0 kept
* Ck is set once so that the loop reactance cancels at 12.000 MHz at tt
.subckt diaxtal_crystal_scaled a b
Lk a m1 31.8u
Ck m1 m2 9.62p
Rk m2 b 12
C0 a b 4p
.ends

* 20 MHz crystal
.subckt diaxtal_crystal_20mhz a b
Lk a m1 11.94m
Ck m1 m2 5.3f
Rk m2 b 10
C0 a b 3.5p
.ends

* C0 alone, motional arm open
.subckt diaxtal_crystal_open a b c0=4p
C0 a b {c0}
.ends
