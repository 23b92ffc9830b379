# Divider sweep

The divide-by-two is made of two tailless CML latches clocked by the CML buffer, and it must divide every VCO frequency that the tune bench verifies. At the five corners the chosen codes span 4.54 to 5.06 GHz of VCO frequency, and the whole band map reaches 4.32 to 5.68 GHz at VCTRL 0.9 V in the tune runs of the five corners. The tune bench reads codes 0 and 7 from the tank alone, so only the chosen code and its neighbour rely on the divider there. The sweep shows how far the divider reaches beyond those codes.

## Running the sweep

You run it with `make divider-sweep`. The target writes `build/divider_sweep/sweep.toml`, which includes `signoff/hohlo.toml` and adds one command bench, `scripts/divider_sweep.tcl`. It runs that bench at ss_cold_lowrc and at ff_hot_low, the two low-supply crossings, and takes about 4 minutes a corner.

For each input frequency from 4.0 to 6.5 GHz in steps of 0.25 GHz, the bench drives the buffer with two sines around VDDV through 150 ohm at the quadrature bench's drive (lo_drive_diff in `benches/lo_drive.inc`, half of it a side). The divider is released at 40 ns, and the last 12 ns of a 70 ns transient are measured. A point divides when I and Q at the LO driver outputs are both half the input frequency within 0.1% and every driver output swings at least 90% of VDD.

The points of each corner are written to `build/divider_sweep/CORNER.csv`, and the longest unbroken range of passing points to `build/divider_sweep/range.csv`. The target prints the range at the end.

## Results

These figures come from the schematic, in one run of `make divider-sweep` at an earlier design, with the buffer driven at 0.90 V differential and its 650 ohm loads. The sweep was not run again after the drive went to 0.55 V and the buffer loads to 430 ohm, so it does not show the present design. The tune bench still checks the division on every run of the chosen code at every corner. The swing is the smallest of the four driver outputs.

| Input (GHz) | ss_cold_lowrc | ff_hot_low |
|---|---|---|
| 4.00 | divides, 100.1% | fails, I at 0.678 GHz, 84.4% |
| 4.25 | divides, 100.1% | divides, 97.9% |
| 4.50 | divides, 100.0% | divides, 97.7% |
| 4.75 | divides, 99.8% | divides, 97.6% |
| 5.00 | divides, 99.7% | divides, 97.5% |
| 5.25 | divides, 99.5% | divides, 97.4% |
| 5.50 | divides, 99.2% | divides, 97.3% |
| 5.75 | divides, 98.9% | divides, 97.1% |
| 6.00 | divides, 98.6% | divides, 97.0% |
| 6.25 | divides, 98.2% | divides, 96.9% |
| 6.50 | divides, 97.8% | divides, 96.7% |

| Corner | Divides (GHz) | Fails at (GHz) |
|---|---|---|
| ss_cold_lowrc | 4.00 to 6.50 | none |
| ff_hot_low | 4.25 to 6.50 | 4.00 |

At ff_hot_low and 4.0 GHz the divider miscounts after release and settles near 0.68 GHz on I and 0.69 GHz on Q. The lowest VCO frequency that the tune bench verifies at that corner is 4.62 GHz (code 5, VCTRL 0.2 V), so the lower edge lies between 0.37 and 0.62 GHz below it. The upper edge at both corners is the end of the sweep, not a limit of the divider.
