* a capacitor with a value that is not a number
Cw0 a vss 1.0e-15
Cw1 a b ten
