# Clock slope of dp_tspcdff_1

This page is written by `python -m benches.clock_slope --report` from the results that the runs below saved. The README section Clock slope of the register defines a passing slew and the four variants of the data timing.

| netlist | corner | search (ns) | run | commit | Q load (fF) |
|---|---|---|---|---|---|
| schematic | tt (1.8 V, 25 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt` | 61d9460 | 0.5 |
| schematic | tt (1.8 V, 25 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt --variants before_rise --fastest 0.3` | 61d9460 | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss` | 61d9460 | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss --variants before_rise --fastest 0.3` | 61d9460 | 0.5 |

## Limits

Each search runs both ends of its range and then bisects on a log scale in 8 steps. The failure is the one at the first failing slew.

| netlist | corner | search (ns) | variant | result | last pass (ns) | first fail (ns) | failure |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.05 to 20 | mid_low | limit found | 10.883 | 11.141 | qb 20.4 % of VDD from VDD at 143.948 ns (low phase 2), band 20 %, left the band at 46.760 ns (falling edge 0) |
| schematic | tt | 0.05 to 20 | mid_high | limit found | 3.148 | 3.223 | y 21.0 % of VDD from VDD at 39.312 ns (falling edge 1), band 20 %, left the band at 39.250 ns (falling edge 1) |
| schematic | tt | 0.05 to 20 | after_fall | limit found | 10.883 | 11.141 | qb 20.2 % of VDD from VDD at 282.819 ns (falling edge 5), band 20 %, left the band at 46.748 ns (falling edge 0) |
| schematic | tt | 0.05 to 20 | before_rise | fails at the bottom, fails at 20 ns |  | 0.050 | Q 100.2 % of VDD from VGND at 30.507 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | tt | 0.3 to 20 | before_rise | limit found | 11.080 | 11.263 | qb 20.7 % of VDD from VDD at 47.544 ns (low phase 0), band 20 %, left the band at 46.202 ns (falling edge 0) |
| schematic | ss | 0.05 to 20 | mid_low | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | mid_high | limit found | 7.843 | 8.028 | y 20.5 % of VDD from VDD at 67.854 ns (falling edge 1), band 20 %, left the band at 67.754 ns (falling edge 1) |
| schematic | ss | 0.05 to 20 | after_fall | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | before_rise | fails at the bottom, passes at 20 ns |  | 0.050 | qb 110.3 % of VDD from VDD at 30.500 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | ss | 0.3 to 20 | before_rise | no limit below 20 ns | 20.000 |  |  |

## Recommended CLK max_transition

The least limit over the variants and searches, less 20 % and rounded down (to 10 ps below 1 ns, to 0.1 ns above), capped at the last CLK slew of the kit's dfxtp_1 tables at the corner. A search that fails at its bottom gives no limit and is listed under the table.

| netlist | corner | binding variant | limit (ns) | kit's last slew (ns) | recommended (ns) |
|---|---|---|---|---|---|
| schematic | tt | mid_high | 3.148 | 1.5 | 1.5 |
| schematic | ss | mid_high | 7.843 | 5 | 5 |

The search from 0.05 ns of the schematic netlist fails the before_rise variant at tt at its bottom: Q 100.2 % of VDD from VGND at 30.507 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2).
The search from 0.05 ns of the schematic netlist fails the before_rise variant at ss at its bottom: qb 110.3 % of VDD from VDD at 30.500 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2).

## Glitch while a capture keeps the value

Largest excursion of Q and qb from their rails, in % of VDD, from the start of a rising edge that keeps the stored value to the start of the next falling edge, in the runs of the mid_low and mid_high searches. These windows are measured, not judged.

| netlist | corner | CLK slew (ns) | variant | Q (%) | qb (%) |
|---|---|---|---|---|---|
| schematic | tt | 0.050 | mid_high | 32.7 | 64.7 |
| schematic | tt | 0.050 | mid_low | 32.8 | 64.7 |
| schematic | tt | 1.000 | mid_high | 76.8 | 65.1 |
| schematic | tt | 1.000 | mid_low | 76.8 | 65.1 |
| schematic | tt | 2.115 | mid_high | 100.5 | 66.6 |
| schematic | tt | 3.075 | mid_high | 102.2 | 68.6 |
| schematic | tt | 3.148 | mid_high | 102.2 | 68.9 |
| schematic | tt | 3.223 | mid_high | 102.3 | 69.2 |
| schematic | tt | 3.377 | mid_high | 102.3 | 69.9 |
| schematic | tt | 3.709 | mid_high | 102.5 | 71.3 |
| schematic | tt | 4.472 | mid_high | 102.7 | 74.8 |
| schematic | tt | 4.472 | mid_low | 102.7 | 74.8 |
| schematic | tt | 9.457 | mid_low | 103.0 | 93.3 |
| schematic | tt | 10.386 | mid_low | 102.9 | 95.6 |
| schematic | tt | 10.883 | mid_low | 102.9 | 96.6 |
| schematic | tt | 11.141 | mid_low | 102.9 | 97.1 |
| schematic | tt | 11.405 | mid_low | 102.9 | 97.4 |
| schematic | tt | 13.753 | mid_low | 102.6 | 99.5 |
| schematic | tt | 20.000 | mid_high | 102.1 | 100.2 |
| schematic | tt | 20.000 | mid_low | 102.1 | 100.2 |
| schematic | ss | 0.050 | mid_high | 33.9 | 66.2 |
| schematic | ss | 0.050 | mid_low | 33.9 | 66.2 |
| schematic | ss | 1.000 | mid_high | 55.9 | 64.0 |
| schematic | ss | 4.472 | mid_high | 100.9 | 64.1 |
| schematic | ss | 6.503 | mid_high | 102.0 | 64.6 |
| schematic | ss | 7.843 | mid_high | 102.1 | 66.3 |
| schematic | ss | 8.028 | mid_high | 102.1 | 66.6 |
| schematic | ss | 8.218 | mid_high | 102.1 | 66.9 |
| schematic | ss | 8.612 | mid_high | 102.1 | 67.5 |
| schematic | ss | 9.457 | mid_high | 102.2 | 68.8 |
| schematic | ss | 20.000 | mid_high | 102.4 | 83.8 |
| schematic | ss | 20.000 | mid_low | 102.4 | 83.8 |
