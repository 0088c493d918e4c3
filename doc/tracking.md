# Replica and filter tracking over the corners

The calibration picks the code at which the replica's residue meets its threshold (the trip), and the filter then sits at the corner that its own RC gives at that code. Where the two follow R C alike, the trip lands on the code that puts the filter at 2.0 MHz (the ideal code) at every corner. On the extracted cores the trip sits -0.27 step from the ideal code at slow_cold and +0.63 step at fast_hot, so the two drift apart by 0.90 step from slow_cold to fast_hot (`.ci/run` of revision 7f5fa64). A code step is 3.1% of the corner at slow_cold, so a slow_cold part whose needed code lies near a half step can land close to 3% off.

## Trials

Each trial changes one thing in a scratch copy of revision a7c9140 and runs `signoff sim benches/crossed.toml cal_crossed --corner slow_cold,fast_hot --samples 0 -j 2` (extracted cores, schematic elsewhere, no mismatch). The trip and the ideal code are the bench's `trip_code` and `ideal_code`.

| Trial | Trip - ideal, slow_cold | Trip - ideal, fast_hot | Drift | Filter corner, slow_cold and fast_hot |
|---|---|---|---|---|
| None (run of 7f5fa64) | -0.27 | +0.63 | 0.90 | 1.998 and 1.972 MHz |
| Miller capacitors of every OTA halved, so the OTA's unity frequency about doubles | +0.29 | +1.14 | 0.86 | 1.978 and 1.961 MHz |
| Chop and steering switches in series with R_rep four times wider (about 0.2% of R_rep in place of 0.9%) | +0.08 | +0.96 | 0.89 | 1.998 and 1.972 MHz |
| 19 more fixed units on each side of the input pole, so the pole's fixed capacitance follows the drawn core's 235 fF across each integrator bank | +0.04 | +0.93 | 0.89 | 1.978 and 1.961 MHz |

Each trial moves the trip against the ideal code by about the same amount at both corners, which the predistortion at tt would take out, and none changes the drift by more than 0.05 step. The OTA's finite bandwidth, the replica's series switches and the input pole's tracking are therefore not what drives the drift, against the hand estimate of the design review (finding C3), which put the finite bandwidth first at about 0.6 step. Doubling the unity frequency moves the filter's corner 1.0% at slow_cold and 0.56% at fast_hot and the replica's trip by a similar number of code steps, so the two effects cancel in the drift.

## Where the drift sits

The model bench measures the unit resistor and the extracted bank at code 12 at each corner (`signoff sim signoff/lakro.toml model --corner tt,slow_cold,fast_hot --samples 0`, revision a7c9140): 1022.6, 1128.0 and 904.8 ohm, and 5.235, 5.946 and 4.578 pF at tt, slow_cold and fast_hot. With the 235 fF that the drawn core adds across each bank held fixed, the code that keeps R C at its tt value is 3.39 at slow_cold and 23.99 at fast_hot when referred to the filter's own ideal code at tt (11.74), and 3.57 and 24.28 when referred to the replica's trip at tt (11.96). Against these:

| | slow_cold | fast_hot | Drift |
|---|---|---|---|
| Filter's ideal code less the R C code | +0.57 | -0.72 | 1.29 step |
| Replica's trip less the R C code | +0.12 | -0.38 | 0.50 step |

Both move the same way, and the filter moves more than twice as far as the replica, so most of the drift comes from the filter's corner not following R C from corner to corner. The finite bandwidth accounts for about 0.3 step of the filter's 1.29, by the first trial. The rest is not traced yet, and no circuit change for it has been tried.

The OTA's DC gain falls from 896 at slow_cold to 472 at fast_hot (model bench, same run), and on the replica's static transfer at fast_hot it is about 396 at balance and 262 at the decision, a static charge error of about 0.5% (a deck with 10 Mohm of DC feedback on each side of the replica, revision 2d595f2). A finite gain takes charge from the replica and damps every leapfrog integrator, and both grow towards fast_hot, so the DC gain is the next candidate for the filter's part. It has not been tried.
