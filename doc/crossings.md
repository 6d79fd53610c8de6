# Crossings of the specification's ranges

The amplifier is signed off at nine locked conditions: tt, ss with wcs passives and ff with bcs passives, each at -40, 27 and 125 C and 3.3 V. The specification's ranges allow more than that, because the supply may sit at 3.0 V and the resistor, capacitor and HBT corners do not have to follow the MOS corner. Both matter here. The bias currents are set by rppd and the npn13G2 core, and the compensation by the cmim array, so a slow MOS corner with fast passives (or the reverse) moves the currents and the loop crossing in ways that none of the nine conditions covers. A 3.0 V supply takes 300 mV of headroom away from the cascodes and the class-AB output.

signoff/crossings.toml adds four corners for these cases. They are run once on the netlisted schematic, outside CI.

| corner | MOS | res, cap, hbt | VDD | temperatures run |
|---|---|---|---|---|
| slow_cold_3v0 | ss | wcs | 3.0 V | -40 C |
| fast_hot_3v0 | ff | bcs | 3.0 V | 125 C |
| ss_bcs | ss | bcs | 3.3 V | -40, 27 and 125 C |
| ff_wcs | ff | wcs | 3.3 V | -40, 27 and 125 C |

## How the runs were made

Every run is one `signoff sim` of one bench at one corner, in a clean clone at commit 533922f after `make cells schematic`:

    signoff sim signoff/crossings.toml BENCH --schematic --corner NAME [--at temp=T] --out build/crossings/BENCH_NAME

Every spec row carries `at = {temp = [-40, 27, 125]}`, so ss_bcs and ff_wcs run at all three temperatures. The two 3.0 V corners are held to their own temperature with `--at temp=-40` (slow_cold_3v0) and `--at temp=125` (fast_hot_3v0). The runs were made one at a time on the shared eight-core machine, each using up to three ngspice processes.

The supply, swing, step, loop, noise and psrr benches were run at all four corners. The cmrange bench was not run at any crossing, so the stretch rows `cmrr` and `gm_step` have no figure here. Trim and drift have no bench yet.

Note that the benches hold their common-mode points, the load's return (1.65 V) and TRIM5 (1.08 V) at fixed voltages chosen for 3.3 V. At a 3.0 V supply the supply and loop benches' points at 3.0 V and 3.1 V therefore put the input at or above VDD, and the swing bench overdrives the input to 3.3 V. This is what breaks the loop bench at both 3.0 V corners (see below).

## Results

Every figure below was printed by the run of that bench at that corner, and the status is the one signoff gave it. Stretch rows are marked (s).

### Supply

| corner | temp | `supply.idd_ua` (max 150) | `supply.vce_max_v` (max 1.5) | status |
|---|---|---|---|---|
| slow_cold_3v0 | -40 C | 86.08 | 0.7702 | met |
| fast_hot_3v0 | 125 C | 147.5 | 0.5527 | met |
| ss_bcs | -40 C | 104.3 | 0.7635 | met |
| ss_bcs | 27 C | 119.4 | 0.6807 | met |
| ss_bcs | 125 C | 146.6 | 0.5527 | met |
| ff_wcs | -40 C | 83.62 | 0.7702 | met |
| ff_wcs | 27 C | 99.38 | 0.6893 | met |
| ff_wcs | 125 C | 122.4 | 0.5643 | met |

In every run the supply current is worst at the 1.65 V point, where the load takes no current. fast_hot_3v0 leaves 2.5 uA and ss_bcs at 125 C leaves 3.4 uA, against 1.3 uA at ff, 125 C, 3.3 V (finding H1). The margin for the trim DAC is therefore set by the locked ff corner, not by a crossing.

### Swing

| corner | temp | `swing.voh_drop_mv` (max 200) | `swing.vol_mv` (max 200) | `swing.vce_max_v` (max 1.5) | status |
|---|---|---|---|---|---|
| slow_cold_3v0 | -40 C | 11.74 | 6.021 | 0.7702 | high and Vce met, low not judged |
| fast_hot_3v0 | 125 C | 13.69 | 10.63 | 0.5527 | met |
| ss_bcs | -40 C | 13.63 | 5.739 | 0.7635 | met |
| ss_bcs | 27 C | 15.91 | 7.852 | 0.6807 | met |
| ss_bcs | 125 C | 19.65 | 11.66 | 0.5527 | met |
| ff_wcs | -40 C | 10.56 | 4.638 | 0.7702 | met |
| ff_wcs | 27 C | 12.48 | 6.473 | 0.6893 | met |
| ff_wcs | 125 C | 15.72 | 9.778 | 0.5643 | met |

### Step

| corner | temp | `step.slew_vus` (min 1, s) | `step.startup_err_mv` (max 10) | `step.vce_max_v` (max 1.5) | status |
|---|---|---|---|---|---|
| slow_cold_3v0 | -40 C | 1.105 | 0.005108 | 1.126 | met |
| fast_hot_3v0 | 125 C | none | none | none | run void, transient stopped |
| ss_bcs | -40 C | 1.616 | 0.003499 | 1.141 | met |
| ss_bcs | 27 C | 1.951 | 0.004119 | 1.141 | met |
| ss_bcs | 125 C | 2.606 | 0.009070 | 1.217 | met |
| ff_wcs | -40 C | 1.072 | 0.001336 | 0.9794 | met |
| ff_wcs | 27 C | 1.375 | 0.002029 | 0.9542 | met |
| ff_wcs | 125 C | 1.828 | 0.009161 | 0.9947 | met |

The slew rate is closest to its stretch row when cold, with 7 % left at ff_wcs, -40 C and about 10 % at slow_cold_3v0. Every slow ramp that finished left the PTAT core within 0.003 % of its fast-ramp current.

### Loop

| corner | temp | `loop.gain_db` (min 85) | `loop.ugf_mhz` (min 2) | `loop.pm_deg` (min 55) | status |
|---|---|---|---|---|---|
| slow_cold_3v0 | -40 C | none | none | none | run void, no crossing at 3.0 and 3.1 V |
| fast_hot_3v0 | 125 C | none | none | none | run void, operating point failed at 3.0 and 3.1 V |
| ss_bcs | -40 C | 108.9 | 3.298 | 66.86 | met |
| ss_bcs | 27 C | 107.1 | 3.090 | 63.23 | met |
| ss_bcs | 125 C | 98.83 | 2.551 | 62.73 | met |
| ff_wcs | -40 C | 106.6 | 2.798 | 60.60 | met |
| ff_wcs | 27 C | 104.2 | 2.648 | 65.77 | met |
| ff_wcs | 125 C | none | none | none | run void, operating point failed at 3.0 V |

The three void runs still printed every point that converged in their run.log. Those figures are not judged by signoff, but they show where the design stands at these corners.

| run | points in the log | least gain | least crossing | least margin |
|---|---|---|---|---|
| loop at slow_cold_3v0, -40 C | 0.2, 0.3, 1.65, 2.1 V | 106.4 dB (1.65 V) | 2.593 MHz (1.65 V) | 68.68 deg (0.3 V) |
| loop at fast_hot_3v0, 125 C | 0.2, 0.3, 1.65, 2.1 V | 97.94 dB (0.2 V) | 2.793 MHz (1.65 V) | 62.82 deg (1.65 V) |
| loop at ff_wcs, 125 C | 0.2, 0.3, 1.65, 2.1, 3.1 V | 94.04 dB (3.1 V) | 2.400 MHz (1.65 V) | 71.35 deg (0.3 V) |

The least margin over every judged run is 60.60 deg at ff_wcs, -40 C, which is below the 62.5 deg of the locked conditions.

### Noise

| corner | temp | `noise.en_10k_nv` (max 40) | `noise.en_pp_uv` (max 5, s) | status |
|---|---|---|---|---|
| slow_cold_3v0 | -40 C | 28.94 | 21.60 | 10 kHz met, 0.1 to 10 Hz missed |
| fast_hot_3v0 | 125 C | 34.25 | 23.53 | 10 kHz met, 0.1 to 10 Hz missed |
| ss_bcs | -40 C | 24.90 | 18.41 | 10 kHz met, 0.1 to 10 Hz missed |
| ss_bcs | 27 C | 27.61 | 18.33 | 10 kHz met, 0.1 to 10 Hz missed |
| ss_bcs | 125 C | 35.18 | 25.07 | 10 kHz met, 0.1 to 10 Hz missed |
| ff_wcs | -40 C | 26.99 | 15.79 | 10 kHz met, 0.1 to 10 Hz missed |
| ff_wcs | 27 C | 30.88 | 18.87 | 10 kHz met, 0.1 to 10 Hz missed |
| ff_wcs | 125 C | 36.25 | 23.31 | 10 kHz met, 0.1 to 10 Hz missed |

### PSRR

| corner | temp | `psrr.psrr_1k_db` (min 80, s) | status |
|---|---|---|---|
| slow_cold_3v0 | -40 C | 73.09 | missed |
| fast_hot_3v0 | 125 C | 76.35 | missed |
| ss_bcs | -40 C | 76.84 | missed |
| ss_bcs | 27 C | 77.05 | missed |
| ss_bcs | 125 C | 76.06 | missed |
| ff_wcs | -40 C | 73.73 | missed |
| ff_wcs | 27 C | 73.64 | missed |
| ff_wcs | 125 C | 73.17 | missed |

The two stretch misses are the ones already seen at the locked conditions (24.9 uVpp and 73.1 dB at ss, 125 C). No crossing makes either of them much worse.

## Failures and figures without a verdict

**Swing at slow_cold_3v0, `vol_mv`.** The run converged and printed `vol_mv = 6.021`, which is inside the 200 mV row. signoff would not judge it, because a figure under a lone max that is less than 10^-1.5 of the limit in a milli unit looks to it like a value missing its prefix (6.021 / 200 = 0.030). The ss_bcs and ff_wcs runs passed the same test only because the row is judged on their worst temperature, and their values at -40 C (5.739 and 4.638 mV) are as low. Adding `as_printed = ["vol_mv"]` to the swing bench would let signoff judge it. That change was not made for these runs.

**Step at fast_hot_3v0, 125 C.** The fast ramp and the steps completed and the log shows a slew rate of 2.591 V/us (2.996 V/us falling). The 10 ms ramp then stopped with "Timestep too small" at 3.093 ms, where VDD is 0.93 V, on the PTAT core's npn13G2 (`x1.xbias.xptat_npn.xq8_1`). This is the ngspice error that voids the run, so no row has a figure and the Vce post script did not run. It is the same device and the same kind of stop as review J2. The `trtol=1 reltol=1e-4` that the bench sets for the slow ramp converges the ss_bcs and ff_wcs runs at 125 C, but not this one.

**Loop at slow_cold_3v0, -40 C.** At the 3.0 V and 3.1 V points the input is at or above the 3.0 V supply, which the follower cannot reach. The loop gain at 10 Hz is -47.44 dB and -76.51 dB, so `meas ac cross` finds no crossing, `phase_cross` fails with it and signoff voids the run. The four points from 0.2 V to 2.1 V meet every loop row (see the table above).

**Loop at fast_hot_3v0, 125 C.** The sweeps to 3.0 V and 3.1 V both finished, but the bench's own operating point at the end of each sweep did not converge (dynamic gmin, true gmin and source stepping all failed), so the AC runs were aborted. As above, both points lie at or above VDD. The points from 0.2 V to 2.1 V meet every loop row.

**Loop at ff_wcs, 125 C.** This one is at 3.3 V, so the cause is not the fixed points. The sweep to 3.0 V finished, but the bench's operating point there failed in the same way, and the 3.1 V point then converged (94.04 dB, 2.637 MHz, 91.21 deg). It looks like the non-convergence of review J1, which was fixed for the locked conditions with `gmin=1e-15` in the loop bench. That setting is in place here and is not enough at this crossing. The runs at -40 C and 27 C were judged and met.

## Run times

### Stable

The stable bench came after the runs above. It was run once, at slow_cold_3v0, with `signoff sim signoff/crossings.toml stable --schematic --corner slow_cold_3v0 --at temp=-40` at commit 43ca79e in the development tree, in 153 s. The row `stable` (max 0.1 mV) is met: 1.0e-5 mV on the schematic and 3.0e-5 mV on the amplifier assembled from the extracted primitives, both greatest at VDD/2 (1.5 V). The other three crossings were not run with it.

Wall time of each `signoff sim`, in seconds, with one run on the machine at a time while other simulations shared it.

| bench | slow_cold_3v0 | fast_hot_3v0 | ss_bcs | ff_wcs |
|---|---|---|---|---|
| supply | 41 | 37 | 59 | 64 |
| swing | 48 | 34 | 54 | 61 |
| step | 124 | 59 | 108 | 224 |
| loop | 142 | 250 | 192 | 226 |
| noise | 21 | 17 | 53 | 49 |
| psrr | 27 | 17 | 32 | 29 |

All 24 runs took 32 min 48 s. `make cells schematic` in the clone took 7.5 s.

The runs were made at commit 533922f (`git rev-parse --short HEAD` in the clone) with the command given above.
