Schematic against extracted core
================================

The table below sets every row of the macro at every corner on the schematic beside the same
row on the extracted core. The schematic side is ``make schematic`` on commit e423182 (every
bench of signoff/hesfuse.toml with ``--schematic``, the decks' extracted net names rewritten
to the schematic's, 16 mismatch samples where a row has them). The extracted side is run H,
the whole ``.ci/run`` on a clean clone of the same commit under ``taskset -c 0,1``. The table
was written by ``measure/compare.py`` from the two runs' values.csv. The benches at corners
that a row does not name (read energy and standby away from tt, for example) ran only on the
schematic side and are marked so; the model and sequencer rows have no schematic run.

The drawn core costs the most in time: the access time and the shortest working t_SAE rise by
up to 14 ns and 11 ns (sf, -40 C, and tt, -40 C), and the read energy by 2.5 pJ. The nominal
trips hardly move except at sf, where the margin trip falls by 0.57 kohm on the extracted core.
The mean + 3 sigma normal trip is higher on the schematic at fs (2.18 against 1.19 kohm) and ff
(1.71 against 1.45 kohm), so the 1.5 kohm goal holds on the extracted core and not on the
schematic. With 16 samples a sigma is itself uncertain by about 18%.

.. code-block:: text

   | Row | Where | Schematic | Extracted | Change | Unit |
   |---|---|---|---|---|---|
   | function_typical | tt | 0 | 0 | +0 |  |
   | function_corners | tt | 0 | 0 | +0 |  |
   | function_corners | ss | 0 | 0 | +0 |  |
   | function_corners | ff | 0 | 0 | +0 |  |
   | function_corners | sf | 0 | 0 | +0 |  |
   | function_corners | fs | 0 | 0 | +0 |  |
   | trip_normal | tt | 0.1176 | 0.1176 | +0 | kohm |
   | trip_normal | ss | 0.136 | 0.1234 | -0.0126 | kohm |
   | trip_normal | ff | 0.1176 | 0.1573 | +0.0397 | kohm |
   | trip_normal | sf | 0.1428 | 0.1176 | -0.0252 | kohm |
   | trip_normal | fs | 0.1176 | 0.1176 | +0 | kohm |
   | trip_normal_3sigma | tt, 3sigma of 16 samples | -0.03646 to 1.377 | 0.06241 to 1.121 | +0.0989 to -0.255 | kohm |
   | trip_normal_3sigma | ss, 3sigma of 16 samples | 0.1297 to 1.015 | 0.0388 to 1.16 | -0.0909 to +0.145 | kohm |
   | trip_normal_3sigma | ff, 3sigma of 16 samples | -0.02781 to 1.706 | 0.05041 to 1.449 | +0.0782 to -0.257 | kohm |
   | trip_normal_3sigma | sf, 3sigma of 16 samples | 0.06621 to 1.129 | 0.09448 to 1.111 | +0.0283 to -0.0184 | kohm |
   | trip_normal_3sigma | fs, 3sigma of 16 samples | 0.2544 to 2.178 | 0.1106 to 1.188 | -0.144 to -0.99 | kohm |
   | trip_margin_low | tt | 9.811 | 9.811 | +0 | kohm |
   | trip_margin_low | ss | 10.17 | 9.811 | -0.361 | kohm |
   | trip_margin_low | ff | 8.802 | 8.802 | +0 | kohm |
   | trip_margin_low | sf | 8.188 | 7.616 | -0.571 | kohm |
   | trip_margin_low | fs | 11.34 | 11.34 | +0 | kohm |
   | trip_margin_high | tt | 10.17 | 10.17 | +0 | kohm |
   | trip_margin_high | ss | 10.55 | 10.55 | +0 | kohm |
   | trip_margin_high | ff | 9.126 | 9.126 | +0 | kohm |
   | trip_margin_high | sf | 8.489 | 7.897 | -0.592 | kohm |
   | trip_margin_high | fs | 11.76 | 11.76 | +0 | kohm |
   | trip_margin_low_3sigma | tt, 3sigma of 16 samples | 8.421 to 9.713 | 8.435 to 9.781 | +0.0145 to +0.0681 | kohm |
   | trip_margin_low_3sigma | ss, 3sigma of 16 samples | 8.963 to 10.27 | 8.773 to 9.815 | -0.19 to -0.453 | kohm |
   | trip_margin_low_3sigma | ff, 3sigma of 16 samples | 7.244 to 8.92 | 7.512 to 8.982 | +0.268 to +0.0623 | kohm |
   | trip_margin_low_3sigma | sf, 3sigma of 16 samples | 6.566 to 7.835 | 6.556 to 7.813 | -0.0107 to -0.0219 | kohm |
   | trip_margin_low_3sigma | fs, 3sigma of 16 samples | 9.978 to 11.31 | 10.3 to 11.48 | +0.321 to +0.165 | kohm |
   | trip_margin_high_3sigma | tt, 3sigma of 16 samples | 9.924 to 11.76 | 9.859 to 11.43 | -0.0646 to -0.326 | kohm |
   | trip_margin_high_3sigma | ss, 3sigma of 16 samples | 10.31 to 12.07 | 9.823 to 12.01 | -0.486 to -0.0594 | kohm |
   | trip_margin_high_3sigma | ff, 3sigma of 16 samples | 8.969 to 11.07 | 9.112 to 10.43 | +0.143 to -0.641 | kohm |
   | trip_margin_high_3sigma | sf, 3sigma of 16 samples | 8.003 to 9.73 | 7.695 to 9.803 | -0.308 to +0.0736 | kohm |
   | trip_margin_high_3sigma | fs, 3sigma of 16 samples | 11.68 to 13.54 | 11.72 to 13.11 | +0.0365 to -0.436 | kohm |
   | access_time | tt temp=-40 | 45.47 | 58.08 | +12.6 | ns |
   | access_time | tt temp=105 | 57.35 | 63.61 | +6.26 | ns |
   | access_time | ss temp=-40 | 62.26 | 66.58 | +4.32 | ns |
   | access_time | ss temp=105 | 66.41 | 75.89 | +9.48 | ns |
   | access_time | ff temp=-40 | 42.93 | 43.88 | +0.948 | ns |
   | access_time | ff temp=105 | 45.5 | 48.83 | +3.33 | ns |
   | access_time | sf temp=-40 | 70.4 | 84.36 | +14 | ns |
   | access_time | sf temp=105 | 46.31 | 56.43 | +10.1 | ns |
   | access_time | fs temp=-40 | 50.67 | 55.49 | +4.82 | ns |
   | access_time | fs temp=105 | 58.66 | 69.64 | +11 | ns |
   | read_peak_fuse_current | ff temp=-40 | 15.43 | 16.55 | +1.12 | uA |
   | read_peak_fuse_current | ff temp=105 | 15.97 | 16.46 | +0.484 | uA |
   | program_current | tt temp=-40 | 33.68 | 33.68 | +0 | mA |
   | program_current | tt temp=105 | 29.88 | 29.88 | +0 | mA |
   | program_current | ss temp=-40 | 33.38 | 33.38 | +0 | mA |
   | program_current | ss temp=105 | 29.37 | 29.37 | +0 | mA |
   | program_current | ff temp=-40 | 33.96 | 33.96 | +0 | mA |
   | program_current | ff temp=105 | 30.36 | 30.36 | +0 | mA |
   | program_current | sf temp=-40 | 33.95 | 33.95 | +0 | mA |
   | program_current | sf temp=105 | 30.34 | 30.34 | +0 | mA |
   | program_current | fs temp=-40 | 33.37 | 33.37 | +0 | mA |
   | program_current | fs temp=105 | 29.36 | 29.36 | +0 | mA |
   | program_unselected_current | tt temp=-40 | 0.8717 | 0.8717 | +0 | uA |
   | program_unselected_current | tt temp=105 | 0.626 | 0.626 | +0 | uA |
   | program_unselected_current | ss temp=-40 | 0.7804 | 0.7804 | +0 | uA |
   | program_unselected_current | ss temp=105 | 0.5481 | 0.5481 | +0 | uA |
   | program_unselected_current | ff temp=-40 | 1.017 | 1.017 | +0 | uA |
   | program_unselected_current | ff temp=105 | 0.6814 | 0.6814 | +0 | uA |
   | program_unselected_current | sf temp=-40 | 0.8888 | 0.8888 | +0 | uA |
   | program_unselected_current | sf temp=105 | 0.611 | 0.611 | +0 | uA |
   | program_unselected_current | fs temp=-40 | 0.8179 | 0.8179 | +0 | uA |
   | program_unselected_current | fs temp=105 | 0.6407 | 0.6407 | +0 | uA |
   | standby_current | tt | 6.847 | 7.416 | +0.568 | nA |
   | read_energy | tt | 33.42 | 35.87 | +2.46 | pJ |
   | startup_fuse_current | tt temp=-40 | 0.7926 | 0.7927 | +5.8e-05 | uA |
   | startup_fuse_current | tt temp=105 | 0.6463 | 0.6476 | +0.00124 | uA |
   | startup_fuse_current | ss temp=-40 | 0.5192 | 0.5192 | +4.9e-05 | uA |
   | startup_fuse_current | ss temp=105 | 0.5752 | 0.5759 | +0.000697 | uA |
   | startup_fuse_current | ff temp=-40 | 0.8291 | 0.8292 | +5.4e-05 | uA |
   | startup_fuse_current | ff temp=105 | 0.6551 | 0.6572 | +0.00208 | uA |
   | startup_fuse_current | sf temp=-40 | 0.7761 | 0.7761 | +3e-05 | uA |
   | startup_fuse_current | sf temp=105 | 0.6003 | 0.6059 | +0.00554 | uA |
   | startup_fuse_current | fs temp=-40 | 0.5517 | 0.5517 | +1.3e-05 | uA |
   | startup_fuse_current | fs temp=105 | 0.4756 | 0.4758 | +0.000183 | uA |
   | startup_vpp | tt temp=-40 | 0.01565 | 0.01565 | -2e-06 | mV |
   | startup_vpp | tt temp=105 | 0.104 | 0.104 | +1e-06 | mV |
   | startup_vpp | ss temp=-40 | 0.01368 | 0.01368 | -3.4e-06 | mV |
   | startup_vpp | ss temp=105 | 0.05738 | 0.05745 | +6.67e-05 | mV |
   | startup_vpp | ff temp=-40 | 0.03395 | 0.03395 | -8e-07 | mV |
   | startup_vpp | ff temp=105 | 0.1906 | 0.1906 | -2e-06 | mV |
   | startup_vpp | sf temp=-40 | 0.4862 | 0.4862 | +4e-06 | mV |
   | startup_vpp | sf temp=105 | 0.7366 | 0.7366 | -7e-06 | mV |
   | startup_vpp | fs temp=-40 | 0.0003592 | 9.912e-05 | -0.00026 | mV |
   | startup_vpp | fs temp=105 | 0.01632 | 0.01626 | -6.46e-05 | mV |
   | model_trip | tt | not run | 2.478 |  | % |
   | model_trip | ss | not run | 8.276 |  | % |
   | model_trip | ff | not run | 0.8352 |  | % |
   | model_trip | sf | not run | 4.689 |  | % |
   | model_trip | fs | not run | 2.614 |  | % |
   | sequencer_bench | tt | not run | 0 |  |  |
   | sequencer_reset | tt | not run | 0 |  |  |
   | sequencer_slack | tt | not run | 0.099 |  | ns |
   | sequencer_route | tt | not run | 0 |  |  |
   | standby_current_stretch | tt | 6.847 | 7.416 | +0.568 | nA |
   | trip_normal_stretch | tt, 3sigma of 16 samples | -0.03646 to 1.377 | 0.06241 to 1.121 | +0.0989 to -0.255 | kohm |
   | trip_normal_stretch | ss, 3sigma of 16 samples | 0.1297 to 1.015 | 0.0388 to 1.16 | -0.0909 to +0.145 | kohm |
   | trip_normal_stretch | ff, 3sigma of 16 samples | -0.02781 to 1.706 | 0.05041 to 1.449 | +0.0782 to -0.257 | kohm |
   | trip_normal_stretch | sf, 3sigma of 16 samples | 0.06621 to 1.129 | 0.09448 to 1.111 | +0.0283 to -0.0184 | kohm |
   | trip_normal_stretch | fs, 3sigma of 16 samples | 0.2544 to 2.178 | 0.1106 to 1.188 | -0.144 to -0.99 | kohm |
   | mode_hold_cover | ss temp=105 | -4.341 | -5.658 | -1.32 | ns |
   | mode_hold_cover | fs temp=105 | -2.382 | -3.504 | -1.12 | ns |
   | sense_edge | tt temp=-40 | 42.58 | 53.75 | +11.2 | ns |
   | sense_edge | tt temp=105 | 54.61 | 59.77 | +5.16 | ns |
   | sense_edge | ss temp=-40 | 56.33 | 58.05 | +1.72 | ns |
   | sense_edge | ss temp=105 | 62.34 | 70.08 | +7.73 | ns |
   | sense_edge | ff temp=-40 | 40.86 | 40.86 | +0 | ns |
   | sense_edge | ff temp=105 | 43.44 | 46.02 | +2.58 | ns |
   | sense_edge | sf temp=-40 | 46.88 | 48.59 | +1.72 | ns |
   | sense_edge | sf temp=105 | 42.58 | 51.17 | +8.59 | ns |
   | sense_edge | fs temp=-40 | 46.02 | 49.45 | +3.44 | ns |
   | sense_edge | fs temp=105 | 55.47 | 64.92 | +9.45 | ns |
   | sequencer_reset_holds | tt | not run | 0 |  |  |
   | function_typical | ss | 0 | not run |  |  |
   | function_typical | ff | 0 | not run |  |  |
   | function_typical | sf | 0 | not run |  |  |
   | function_typical | fs | 0 | not run |  |  |
   | read_peak_fuse_current | tt temp=-40 | 13.35 | not run |  | uA |
   | read_peak_fuse_current | tt temp=105 | 14.08 | not run |  | uA |
   | read_peak_fuse_current | ss temp=-40 | 13.03 | not run |  | uA |
   | read_peak_fuse_current | ss temp=105 | 12.17 | not run |  | uA |
   | read_peak_fuse_current | sf temp=-40 | 17.17 | not run |  | uA |
   | read_peak_fuse_current | sf temp=105 | 12.01 | not run |  | uA |
   | read_peak_fuse_current | fs temp=-40 | 15.23 | not run |  | uA |
   | read_peak_fuse_current | fs temp=105 | 12.98 | not run |  | uA |
   | standby_current | ss | 0.7336 | not run |  | nA |
   | standby_current | ff | 2486 | not run |  | nA |
   | standby_current | sf | 0.887 | not run |  | nA |
   | standby_current | fs | 975.7 | not run |  | nA |
   | read_energy | ss | 22.27 | not run |  | pJ |
   | read_energy | ff | 44.82 | not run |  | pJ |
   | read_energy | sf | 21.92 | not run |  | pJ |
   | read_energy | fs | 28.9 | not run |  | pJ |
   | standby_current_stretch | ss | 0.7336 | not run |  | nA |
   | standby_current_stretch | ff | 2486 | not run |  | nA |
   | standby_current_stretch | sf | 0.887 | not run |  | nA |
   | standby_current_stretch | fs | 975.7 | not run |  | nA |
   | mode_hold_cover | tt temp=105 | 2.106 | not run |  | ns |
   | mode_hold_cover | ff temp=105 | 8.25 | not run |  | ns |
   | mode_hold_cover | sf temp=105 | 6.346 | not run |  | ns |
