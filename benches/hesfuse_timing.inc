* hesfuse datasheet read timing, read by every bench
* t_sae: at least 1.2 times the shortest working t_SAE at the worst corner (70.9 ns, ss
* and fs at 105 C, access bench with the extracted core). RD stays high 45 ns past it, the
* time an amplifier at ss takes to decide on a millivolt.
.param t_sae = 90n
.param t_rd = 135n
* RD low between reads: 1.2 times the longest recovery that the recovery bench measured
* (RWL below 0.1 V after a read whose SAENb never fell, 91.8 ns at ss, 105 C, IBIAS 0.8 uA).
* A read that fires is back at idle within 45 ns.
.param t_rd_low = 110n
* MRG and DIN: steady from t_mode_setup before RD rises until t_mode_hold after RD
* falls. The real bound is the read word line: the bypasses follow MRG and DIN while
* RWL is up. t_mode_hold covers RWL's fall below 0.5 V with a programmed word (row
* mode_hold_cover): at ss, 105 C RWL is still above 0.5 V for about 6 ns after RD falls
* (7 ns with IBIAS at 0.8 uA). With blank bits at ss and fs, 105 C it does not. All this
* holds for a read that fires: without a SAENb fall the read ends only with RD, and RWL
* stays above 0.5 V for up to 50 ns after it.
.param t_mode_setup = 10n
.param t_mode_hold = 10n
