# logic_offset, attempt 2: fractional trials, rounding of 5/8

Search: each pass adds two fractional trials by charge injection to its five whole-code trials and gives a 7-bit result 4 n + f, and the code is min((S + 5) >> 3, 31) from the sum S of both results (revision f44a565).

Run: the logic bench, `signoff sim signoff/lakro.toml logic`, with a comparator offset of a quarter and of half a code step of either sign over RC 0.72 to 1.35, and needed code 2.4922 among its cases.

Result: 2 of 808 offset cases more than half a step from the code needed, the worst 0.508 step at needed code 2.4922 with a half-step offset of either sign.

Why it misses: the mean of two passes read through thresholds (1 - e) and (1 + e) sits e^2 (28 + N) / (1 - e^2) above the needed code N, and each pass quantizes before the mean, so some needed code near every half step fails for any nonzero offset (design review F2).
