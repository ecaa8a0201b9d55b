* hesfuse datasheet read timing, read by every bench
* t_sae: 1.2 times the shortest working t_SAE at the worst corner (84.7 ns, fs at
* -40 C, access bench on the schematic)
.param t_sae = 105n
.param t_rd = 150n
* MRG and DIN: steady from t_mode_setup before RD rises until t_mode_hold after RD
* falls, which covers RWL falling below the read devices' threshold at ss, -40 C
.param t_mode_setup = 10n
.param t_mode_hold = 60n
