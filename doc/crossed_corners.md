# Crossed corners

The sign-off judges LAKRO at three corners in which transistors, supply, temperature and passives all move the same way. The specification's ranges also allow them to move apart, so each block's shortest bench is run once more, outside CI, at the crossings below. A block that misses a row at a crossing is mended, and the case stays as a row of `signoff/crossed.toml`, which CI runs.

| Corner | Transistors | Supply | Temperature | res_high_po and MIM |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | typical |
| ff_hot_lv | ff | 1.62 V | 85 C | typical |
| sf_cold_lv | sf | 1.62 V | -40 C | typical |
| sf_hot_hv | sf | 1.98 V | 85 C | typical |
| fs_cold_lv | fs | 1.62 V | -40 C | typical |
| fs_hot_hv | fs | 1.98 V | 85 C | typical |
| ff_rc_high | ff | 1.98 V | 85 C | high |
| ss_rc_low | ss | 1.62 V | -40 C | low |

The last two put the largest RC against the fastest transistors and the smallest RC against the slowest, so they also reach the two ends of the code range.

## How to run them

```
make crossed
```

This runs `signoff sim benches/crossed.toml stab startup drivers cmp cal_crossed --corner ss_cold_hv,ff_hot_lv,sf_cold_lv,sf_hot_hv,fs_cold_lv,fs_hot_hv,ff_rc_high,ss_rc_low --samples 0 --out build/crossed`. `benches/crossed.toml` includes the channel's configuration and adds the corners, so every bench runs on the drawn core's merged extraction and the other blocks' schematics. `cal_crossed` is the calibration bench under its own name, because the rows of `cal` that hold at tt alone (resistors scaled by 0.8 and 1.2, vref from 1 kohm) would otherwise be repeated at every crossing. The run takes about 14 minutes on 8 cores.

## Results

The first two tables come from `make crossed` on revision 015fe1e, and the calibration table from `signoff sim benches/crossed.toml cal_crossed --corner ss_cold_hv,ff_hot_lv,sf_cold_lv,sf_hot_hv,fs_cold_lv,fs_hot_hv,ff_rc_high,ss_rc_low --samples 0` on revision a873ed8, after R_rep went to 7 units (9.5 minutes on 8 cores). Both runs use the drawn core's merged extraction and the schematic of the other blocks, and R_rep is the only change between them. The limits are those of the channel's rows.

| Corner | OTA margin, differential | OTA margin, common mode | Tail Vds - Vdsat | Bias settling | Replica wake | Latched outputs |
|---|---|---|---|---|---|---|
| ss_cold_hv | 63.3 deg | 59.4 deg | 614 mV | 0.32 us | 3.7 cycles | 0 |
| ff_hot_lv | 60.2 deg | 62.9 deg | 527 mV | 0.30 us | 5.9 cycles | 0 |
| sf_cold_lv | 63.0 deg | 57.9 deg | 233 mV | 0.63 us | 3.2 cycles | 0 |
| sf_hot_hv | 59.8 deg | 59.7 deg | 690 mV | 0.23 us | 4.4 cycles | 0 |
| fs_cold_lv | 61.8 deg | 61.5 deg | 460 mV | 0.44 us | 4.7 cycles | 0 |
| fs_hot_hv | 64.9 deg | 70.4 deg | 906 mV | 0.15 us | 6.2 cycles | 0 |
| ff_rc_high | 65.7 deg | 67.3 deg | 901 mV | 0.15 us | 5.8 cycles | 0 |
| ss_rc_low | 57.0 deg | 52.5 deg | 248 mV | 0.58 us | 4.0 cycles | 0 |
| Limit | 50 deg min | 50 deg min | 50 mV min | 20 us max | 16 cycles max | 0 |

| Corner | Phase edge | Rise against fall | Complement skew | Code edge | Comparator trip shift for +-20 mV of common mode | Decision at 1 mV |
|---|---|---|---|---|---|---|
| ss_cold_hv | 79 ps | 15 ps | 1.5 ps | 0.39 ns | 0.42 mV | 0.59 ns |
| ff_hot_lv | 86 ps | 32 ps | 2.1 ps | 0.41 ns | 0.42 mV | 0.72 ns |
| sf_cold_lv | 112 ps | 37 ps | 9.7 ps | 0.58 ns | 0.41 mV | 0.89 ns |
| sf_hot_hv | 80 ps | 28 ps | 1.8 ps | 0.38 ns | 0.42 mV | 0.62 ns |
| fs_cold_lv | 88 ps | 16 ps | 1.9 ps | 0.44 ns | 0.41 mV | 0.75 ns |
| fs_hot_hv | 73 ps | 42 ps | 5.8 ps | 0.33 ns | 0.42 mV | 0.61 ns |
| ff_rc_high | 72 ps | 32 ps | 1.3 ps | 0.33 ns | 0.43 mV | 0.54 ns |
| ss_rc_low | 112 ps | 30 ps | 4.8 ps | 0.58 ns | 0.41 mV | 0.99 ns |
| Limit | 150 ps max | 50 ps max | 50 ps max | 1 ns max | 1 mV max | |

| Corner | Code | Pass results | -3 dB corner | Trip minus ideal code | Strobe drift | Attenuation at 10 MHz | Noise | Power |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 13 | 53, 53 | 1.997 MHz | +0.44 step | 0.002 mV | 71.1 dB | 63.0 uVrms | 6.52 mW |
| ff_hot_lv | 10 | 41, 41 | 2.021 MHz | -0.04 step | 0.006 mV | 70.7 dB | 82.1 uVrms | 6.73 mW |
| sf_cold_lv | 13 | 51, 51 | 1.988 MHz | +0.12 step | 0.001 mV | 71.4 dB | 64.2 uVrms | 4.52 mW |
| sf_hot_hv | 11 | 43, 43 | 1.981 MHz | +0.28 step | 0.014 mV | 71.4 dB | 81.0 uVrms | 8.61 mW |
| fs_cold_lv | 13 | 50, 50 | 1.984 MHz | +0.05 step | 0.002 mV | 71.4 dB | 64.7 uVrms | 4.97 mW |
| fs_hot_hv | 10 | 40, 40 | 2.010 MHz | +0.01 step | 0.050 mV | 70.8 dB | 85.8 uVrms | 9.17 mW |
| ff_rc_high | 2 | 7, 7 | 1.999 MHz | -0.06 step | 0.005 mV | 71.6 dB | 86.9 uVrms | 7.71 mW |
| ss_rc_low | 27 | 107, 107 | 1.988 MHz | +0.26 step | 0.001 mV | 70.9 dB | 59.5 uVrms | 5.70 mW |
| Limit | | | 1.90 to 2.10 MHz | | 0.1 mV max | 55 dB min | 120 uVrms max (tt) | 9.5 mW max (tt) |

Every block works at every crossing, and every row holds. The noise and power rows are judged at tt alone, and the crossings are shown for reference. The done flag rose on cycle 59 everywhere, before the release synchroniser moved it to cycle 61.

## What failed on the way

Two rows missed at a crossing in earlier runs. Both blocks were mended, and both cases are rows of `signoff/crossed.toml`.

| Corner | Row | Missed with | Cause | Fix | Now |
|---|---|---|---|---|---|
| ss_rc_low | phase_margin_cmfb | 48.8 deg, schematic core (revision bd32b9f) | The beta multiplier's current is highest at low resistance, so the common-mode loop crossed at 70 MHz next to the load mirror's pole. | Common-mode sense capacitors from 50 to 150 fF, whose zero near 21 MHz adds lead at the crossover | 52.5 deg on the drawn core (row crossed_phase_margin_cmfb) |
| fs_hot_hv | strobe_drift | 0.27 mV, schematic core, integer search (revision f181cd5) | The latch's tail kicked the sums through the pair's gates into the replica. | Sample switches at the latch gates and a delayed tail | 0.050 mV (row crossed_strobe_drift) |
