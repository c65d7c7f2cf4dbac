# Clock slope of dp_tspcdff_1

This page is written by `python -m benches.clock_slope --report` from the results that the runs below saved. The README section Clock slope of the register defines a passing slew and the four variants of the data timing.

| netlist | corner | search (ns) | run | commit | Q load (fF) |
|---|---|---|---|---|---|
| schematic | tt (1.8 V, 25 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt` | 411f2f5 | 0.5 |
| schematic | tt (1.8 V, 25 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt --variants before_rise --fastest 0.3` | 411f2f5 | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss` | 411f2f5 | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss --variants before_rise --fastest 0.3` | 411f2f5 | 0.5 |

## Limits

Each search runs both ends of its range and then bisects on a log scale in 8 steps. The failure is the one at the first failing slew.

| netlist | corner | search (ns) | variant | result | last pass (ns) | first fail (ns) | failure |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.05 to 20 | mid_low | limit found | 11.405 | 11.675 | qb 20.2 % of VDD from VDD at 51.456 ns (low phase 0), band 20 %, left the band at 51.435 ns (low phase 0) |
| schematic | tt | 0.05 to 20 | mid_high | limit found | 3.457 | 3.539 | y 20.8 % of VDD from VDD at 41.203 ns (falling edge 1), band 20 %, left the band at 41.140 ns (falling edge 1) |
| schematic | tt | 0.05 to 20 | after_fall | limit found | 11.675 | 11.951 | qb 21.0 % of VDD from VDD at 348.864 ns (falling edge 6), band 20 %, left the band at 47.765 ns (falling edge 0) |
| schematic | tt | 0.05 to 20 | before_rise | fails at the bottom, fails at 20 ns |  | 0.050 | Q 100.0 % of VDD from VGND at 30.520 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | tt | 0.3 to 20 | before_rise | limit found | 11.639 | 11.832 | qb 20.6 % of VDD from VDD at 148.315 ns (low phase 2), band 20 %, left the band at 48.326 ns (falling edge 0) |
| schematic | ss | 0.05 to 20 | mid_low | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | mid_high | limit found | 8.816 | 9.025 | y 21.3 % of VDD from VDD at 73.768 ns (falling edge 1), band 20 %, left the band at 73.588 ns (falling edge 1) |
| schematic | ss | 0.05 to 20 | after_fall | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | before_rise | fails at the bottom, passes at 20 ns |  | 0.050 | qb 110.3 % of VDD from VDD at 30.500 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | ss | 0.3 to 20 | before_rise | no limit below 20 ns | 20.000 |  |  |

## Recommended CLK max_transition

The least limit over the variants and searches, less 20 % and rounded down (to 10 ps below 1 ns, to 0.1 ns above), capped at the last CLK slew of the kit's dfxtp_1 tables at the corner. A search that fails at its bottom gives no limit and is listed under the table.

| netlist | corner | binding variant | limit (ns) | kit's last slew (ns) | recommended (ns) |
|---|---|---|---|---|---|
| schematic | tt | mid_high | 3.457 | 1.5 | 1.5 |
| schematic | ss | mid_high | 8.816 | 5 | 5 |

The search from 0.05 ns of the schematic netlist fails the before_rise variant at tt at its bottom: Q 100.0 % of VDD from VGND at 30.520 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2).
The search from 0.05 ns of the schematic netlist fails the before_rise variant at ss at its bottom: qb 110.3 % of VDD from VDD at 30.500 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2).

## Glitch while a capture keeps the value

Largest excursion of Q and qb from their rails, in % of VDD, from the start of a rising edge that keeps the stored value to the start of the next falling edge, in the runs of the mid_low and mid_high searches. These windows are measured, not judged.

| netlist | corner | CLK slew (ns) | variant | Q (%) | qb (%) |
|---|---|---|---|---|---|
| schematic | tt | 0.050 | mid_high | 42.8 | 66.3 |
| schematic | tt | 0.050 | mid_low | 42.8 | 66.3 |
| schematic | tt | 1.000 | mid_high | 94.2 | 67.4 |
| schematic | tt | 1.000 | mid_low | 94.2 | 67.4 |
| schematic | tt | 2.115 | mid_high | 102.3 | 68.3 |
| schematic | tt | 3.075 | mid_high | 102.7 | 71.6 |
| schematic | tt | 3.377 | mid_high | 102.8 | 72.9 |
| schematic | tt | 3.457 | mid_high | 102.8 | 73.2 |
| schematic | tt | 3.539 | mid_high | 102.8 | 73.6 |
| schematic | tt | 3.709 | mid_high | 102.8 | 74.3 |
| schematic | tt | 4.472 | mid_high | 102.9 | 77.6 |
| schematic | tt | 4.472 | mid_low | 102.9 | 77.6 |
| schematic | tt | 9.457 | mid_low | 103.0 | 94.8 |
| schematic | tt | 11.405 | mid_low | 102.8 | 98.1 |
| schematic | tt | 11.675 | mid_low | 102.8 | 98.4 |
| schematic | tt | 11.951 | mid_low | 102.7 | 98.6 |
| schematic | tt | 12.524 | mid_low | 102.7 | 99.0 |
| schematic | tt | 13.753 | mid_low | 102.6 | 99.6 |
| schematic | tt | 20.000 | mid_high | 102.1 | 100.2 |
| schematic | tt | 20.000 | mid_low | 102.1 | 100.2 |
| schematic | ss | 0.050 | mid_high | 43.2 | 67.7 |
| schematic | ss | 0.050 | mid_low | 43.2 | 67.6 |
| schematic | ss | 1.000 | mid_high | 71.8 | 66.0 |
| schematic | ss | 4.472 | mid_high | 102.6 | 65.7 |
| schematic | ss | 6.503 | mid_high | 102.5 | 67.6 |
| schematic | ss | 7.843 | mid_high | 102.5 | 69.6 |
| schematic | ss | 8.612 | mid_high | 102.5 | 70.7 |
| schematic | ss | 8.816 | mid_high | 102.5 | 71.0 |
| schematic | ss | 9.025 | mid_high | 102.5 | 71.3 |
| schematic | ss | 9.457 | mid_high | 102.5 | 71.9 |
| schematic | ss | 20.000 | mid_high | 102.5 | 86.0 |
| schematic | ss | 20.000 | mid_low | 102.5 | 86.0 |
