* hesfuse datasheet read timing, read by every bench
* t_sae: 1.2 times the shortest working t_SAE at the worst corner (84.7 ns, fs at
* -40 C, access bench on the schematic)
.param t_sae = 105n
.param t_rd = 150n
