# Settling attempts

The project's settling rows hold each setting's transient gain and phase, 10 ns after a large code change, within 0.2 dB and 2 degrees of its ac value at tt (settling bench, 16 settings, 40 ns slots, changes of 11 to 19 conducting units). The crossing row `crossing_settling_hot` in `signoff/pending` asks for the same gain error at every crossing of `runs/crossings.md`. Before this work it was missed at two hot, low-supply crossings, 0.39 dB at ss, 1.71 V, 85 C, res high and 0.40 dB at fs, 1.71 V, 85 C, res low, which took 14.5 and 18.6 ns to settle (`runs/crossings.md` from commit eb77e55, VM core extracted). The attempts are the commits of `runs/noise_attempts.md` section 5, because the same changes moved both rows.

Every figure below comes from `signoff sim ... settling --samples 0` on a clean export of the named commit (`git archive`), built with `make pins model layout extract`, with the VM core extracted and the other blocks schematic, at the five crossings of 85 C added to a scratch copy of the limits file. The gain error is the worst of the 16 settings at 10 ns, in dB, and the settling time is the slowest setting's, in ns. The other crossings and the locked corners are in `runs/crossings.md` for the kept design.

- Attempt 1, commit e9bdc73: the output stage's current from a VDD/R loop, VCM_OUT at 0.77 VDD from a 1.3 kohm poly divider, and cascodes twice as wide. This gave the output pair the margin to take a common-mode kick on its gates.
- Attempt 2, commit 87a6408: VCM_OUT from a 0.46 kohm divider, so the gates' common mode returns with a time constant near 2 ns instead of near 4 ns. The summing load was raised in the same commit for the noise figure, which makes each common-mode step half as large again.
- Attempt 3, commit a60bfab: VCM_VM centred in the VM pair's window, which removed a 37 ns tail at fs, 1.71 V, 85 C where the pair had sat 48 mV over Vdsat, and a helper diode that raises the conductance of the VM tail-mirror gate by half for 0.2 mW.

| Crossing | Before | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| ss_hot (ss, 1.71 V, 85 C, res high) | 0.390, 14.5 | 0.246, 12.4 | 0.193, 11.2 | 0.144, 9.9 |
| fs_low_supply (fs, 1.71 V, 85 C, res low) | 0.399, 18.6 | 0.243, 15.7 | 0.263, 37.2 | 0.185, 9.9 |
| ff_low_supply (ff, 1.71 V, 85 C, res low) | 0.122 | 0.106, 9.1 | 0.079, 8.3 | 0.086, 7.0 |
| tt_hot (tt, 1.8 V, 85 C, res low) | 0.138 | 0.104, 8.7 | 0.082, 7.8 | 0.096, 7.0 |
| ff_res_high (ff, 1.89 V, 85 C, res high) | 0.199 | 0.230, 12.0 | 0.186, 11.2 | 0.116, 9.5 |

The settling times of the three cooler crossings before this work were not printed in the record. The phase error stayed under 0.5 degrees throughout, against 2 degrees.

After the third attempt every hot crossing is within 0.2 dB at 10 ns and settles in 9.9 ns or less. The kept design's figures at every crossing and at the locked corners are those of `runs/crossings.md`.
