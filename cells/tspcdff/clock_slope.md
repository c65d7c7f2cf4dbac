# Clock slope of dp_tspcdff_1

This page is written by `python -m benches.clock_slope --report` from the results that the runs below saved. The README section Clock slope of the register defines a passing slew and the four variants of the data timing.

| netlist | corner | search (ns) | run | commit | Q load (fF) |
|---|---|---|---|---|---|
| schematic | tt (1.8 V, 25 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt` | d02613b | 0.5 |
| schematic | tt (1.8 V, 25 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt --variants before_rise --fastest 0.3` | d02613b | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss` | d02613b | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss --variants before_rise --fastest 0.3` | d02613b | 0.5 |

## Limits

Each search runs both ends of its range and then bisects on a log scale in 8 steps. The failure is the one at the first failing slew.

| netlist | corner | search (ns) | variant | result | last pass (ns) | first fail (ns) | failure |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.05 to 20 | mid_low | limit found | 16.585 | 16.978 | qb 20.8 % of VDD from VDD at 69.139 ns (low phase 0), band 20 %, left the band at 65.522 ns (falling edge 0) |
| schematic | tt | 0.05 to 20 | mid_high | limit found | 3.457 | 3.539 | y 20.1 % of VDD from VDD at 41.313 ns (falling edge 1), band 20 %, left the band at 41.297 ns (falling edge 1) |
| schematic | tt | 0.05 to 20 | after_fall | limit found | 16.585 | 16.978 | qb 20.4 % of VDD from VDD at 399.555 ns (low phase 5), band 20 %, left the band at 65.511 ns (falling edge 0) |
| schematic | tt | 0.05 to 20 | before_rise | fails at the bottom, fails at 20 ns |  | 0.050 | Q 100.0 % of VDD from VGND at 30.579 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | tt | 0.3 to 20 | before_rise | limit found | 16.698 | 16.974 | qb 20.4 % of VDD from VDD at 66.580 ns (low phase 0), band 20 %, left the band at 65.531 ns (falling edge 0) |
| schematic | ss | 0.05 to 20 | mid_low | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | mid_high | limit found | 6.976 | 7.142 | y 20.5 % of VDD from VDD at 62.949 ns (falling edge 1), band 20 %, left the band at 62.870 ns (falling edge 1) |
| schematic | ss | 0.05 to 20 | after_fall | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | before_rise | fails at the bottom, passes at 20 ns |  | 0.050 | qb 110.3 % of VDD from VDD at 30.615 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | ss | 0.3 to 20 | before_rise | no limit below 20 ns | 20.000 |  |  |

## Recommended CLK max_transition

The least limit over the variants and searches, less 20 % and rounded down (to 10 ps below 1 ns, to 0.1 ns above), capped at the last CLK slew of the kit's dfxtp_1 tables at the corner. A search that fails at its bottom gives no limit and is listed under the table.

| netlist | corner | binding variant | limit (ns) | kit's last slew (ns) | recommended (ns) |
|---|---|---|---|---|---|
| schematic | tt | mid_high | 3.457 | 1.5 | 1.5 |
| schematic | ss | mid_high | 6.976 | 5 | 5 |

The search from 0.05 ns of the schematic netlist fails the before_rise variant at tt at its bottom: Q 100.0 % of VDD from VGND at 30.579 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2).

The search from 0.05 ns of the schematic netlist fails the before_rise variant at ss at its bottom: qb 110.3 % of VDD from VDD at 30.615 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2).

## Glitch while a capture keeps the value

Largest excursion of Q and qb from their rails, in % of VDD, from the start of a rising edge that keeps the stored value to the start of the next falling edge, in the runs of the mid_low and mid_high searches. These windows are measured, not judged.

| netlist | corner | CLK slew (ns) | variant | Q (%) | qb (%) |
|---|---|---|---|---|---|
| schematic | tt | 0.050 | mid_high | 11.6 | 58.5 |
| schematic | tt | 0.050 | mid_low | 11.6 | 58.5 |
| schematic | tt | 1.000 | mid_high | 11.3 | 54.4 |
| schematic | tt | 1.000 | mid_low | 11.3 | 54.4 |
| schematic | tt | 2.115 | mid_high | 21.9 | 55.4 |
| schematic | tt | 3.075 | mid_high | 37.7 | 56.7 |
| schematic | tt | 3.377 | mid_high | 43.8 | 57.1 |
| schematic | tt | 3.457 | mid_high | 45.4 | 57.3 |
| schematic | tt | 3.539 | mid_high | 47.2 | 57.4 |
| schematic | tt | 3.709 | mid_high | 51.0 | 57.6 |
| schematic | tt | 4.472 | mid_high | 68.7 | 58.6 |
| schematic | tt | 4.472 | mid_low | 68.7 | 58.6 |
| schematic | tt | 9.457 | mid_low | 100.8 | 67.6 |
| schematic | tt | 13.753 | mid_low | 101.4 | 78.3 |
| schematic | tt | 16.585 | mid_low | 101.6 | 84.4 |
| schematic | tt | 16.978 | mid_low | 101.6 | 85.2 |
| schematic | tt | 17.380 | mid_low | 101.6 | 85.9 |
| schematic | tt | 18.213 | mid_low | 101.6 | 87.5 |
| schematic | tt | 20.000 | mid_high | 101.7 | 90.6 |
| schematic | tt | 20.000 | mid_low | 101.7 | 90.6 |
| schematic | ss | 0.050 | mid_high | 8.9 | 57.3 |
| schematic | ss | 0.050 | mid_low | 8.9 | 57.3 |
| schematic | ss | 1.000 | mid_high | 3.0 | 43.6 |
| schematic | ss | 4.472 | mid_high | 1.4 | 41.3 |
| schematic | ss | 6.503 | mid_high | 1.1 | 42.0 |
| schematic | ss | 6.815 | mid_high | 1.1 | 42.2 |
| schematic | ss | 6.976 | mid_high | 1.1 | 42.3 |
| schematic | ss | 7.142 | mid_high | 1.1 | 42.4 |
| schematic | ss | 7.843 | mid_high | 1.1 | 42.8 |
| schematic | ss | 9.457 | mid_high | 1.2 | 44.0 |
| schematic | ss | 20.000 | mid_high | 26.9 | 51.7 |
| schematic | ss | 20.000 | mid_low | 26.9 | 51.7 |
