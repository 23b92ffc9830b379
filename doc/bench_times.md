# Bench times

CI runs every bench at every corner of its rows, so the time of one run sets what the whole check costs. The table gives the CPU time (user plus sys) of one run of each bench at ss_cold, from `time signoff sim signoff/hohlo.toml BENCH --corner ss_cold --samples 0`. The runs were made while other simulations shared the machine, so each figure can read somewhat high.

| Bench | Runs in CI | CPU time of one run at ss_cold | What the run holds |
|---|---|---|---|
| wake | 5 | 7.3 min | Two 16 ns tank runs for the band code, then 360 ns of the whole circuit with the sequencer |
| tune | 5 | 4.9 min | Codes 0 and 7, then 8 to 12 tank runs of 16 ns in one or two codes |
| model | 5 | 3.3 min | Block simulations, the fit, and two tank runs |
| compress | 1 (tt) | 5.4 min | Four gain bench runs of 160 ns and the model's quad blocks, run at tt |
| bank | 5, and 5 for the tank-capacitor fault | 0.9 min | Codes 0 and 7 at VCTRL = 0.85 V |
| gain | 5 | 1.1 min | 160 ns of the LO chain with RF |
| quad | 66 | 0.5 min | 78 ns of the LO chain, 5 corners, 60 mismatch samples and the high-supply case |
| leak | 5 | 0.5 min | 70 ns of the LO chain |
| core_quad | 3 | 0.3 min | 45 ns of lo_core alone, in `signoff/lo_core.toml` |
| pd | 5 | 0.3 min | 126 ns of the whole circuit in power-down, sequencer as transistors |
| flow | 1 | 1.3 min | Stock OpenROAD flow at the slow and fast corners |
| loop | 5 | under 0.1 min | AC of one driver stage |
| seq | 1 | under 0.1 min | Icarus self-checking bench, reset test and random-state run |

The quadrature bench's 66 runs and the five wake runs are the largest users. The tank-capacitor fault was moved from the tuning bench to the bank bench, so it costs five bank runs instead of five tuning searches.
