* ----------------------------------------------------------------------------
* pins.spice    crystal pin network, pad to board capacitor
* ----------------------------------------------------------------------------

* chip: pad side, board: crystal terminal
.subckt diaxtal_pin chip board
Cpad  chip 0     1.5p
Llead chip lead  1n
Rlead lead board 0.1
Cpin  board 0    1.0p
Resr  board cap  0.2
Cload cap  0     15p
.ends
