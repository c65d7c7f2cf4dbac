# Clock slope of dp_tspcdff_1

This page is written by `python -m benches.clock_slope --report` from the results that the runs below saved. The README section Clock slope of the register defines a passing slew and the four variants of the data timing.

| netlist | corner | search (ns) | run | commit | Q load (fF) |
|---|---|---|---|---|---|
| schematic | tt (1.8 V, 25 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt` | d02613b | 0.5 |
| schematic | tt (1.8 V, 25 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt --variants before_rise --fastest 0.3` | d02613b | 0.5 |
| schematic | tt (1.8 V, 25 C) | 0.05 to 20, glitch of Q judged | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice tt --variants mid_low --glitch` | 11334d1 | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.05 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss` | d02613b | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.3 to 20 | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss --variants before_rise --fastest 0.3` | d02613b | 0.5 |
| schematic | ss (1.6 V, 100 C) | 0.05 to 20, glitch of Q judged | `python -m benches.clock_slope cells/tspcdff/dp_tspcdff_1.spice ss --variants mid_low --glitch` | 11334d1 | 0.5 |
| extracted | tt (1.8 V, 25 C) | 0.05 to 20 | `python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice tt` | fd47092 | 0.5 |
| extracted | tt (1.8 V, 25 C) | 0.3 to 20 | `python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice tt --variants before_rise --fastest 0.3` | 5e968c7 | 0.5 |
| extracted | tt (1.8 V, 25 C) | 0.05 to 20, glitch of Q judged | `python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice tt --variants mid_low --glitch` | 11334d1 | 0.5 |
| extracted | ss (1.6 V, 100 C) | 0.05 to 20 | `python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice ss` | fd47092 | 0.5 |
| extracted | ss (1.6 V, 100 C) | 0.3 to 20 | `python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice ss --variants before_rise --fastest 0.3` | 11334d1 | 0.5 |
| extracted | ss (1.6 V, 100 C) | 1 to 20 | `python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice ss --variants before_rise --fastest 1` | 11334d1 | 0.5 |
| extracted | ss (1.6 V, 100 C) | 0.05 to 20, glitch of Q judged | `python -m benches.clock_slope build/extracted/dp_tspcdff_1.spice ss --variants mid_low --glitch` | 11334d1 | 0.5 |

## Limits

Each search runs both ends of its range and then bisects on a log scale in 8 steps. The failure is the one at the first failing slew.

| netlist | corner | search (ns) | variant | result | last pass (ns) | first fail (ns) | failure |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.05 to 20 | mid_low | limit found | 16.585 | 16.978 | qb 20.8 % of VDD from VDD at 69.139 ns (low phase 0), band 20 %, left the band at 65.522 ns (falling edge 0) |
| schematic | tt | 0.05 to 20 | mid_high | limit found | 3.457 | 3.539 | y 20.1 % of VDD from VDD at 41.313 ns (falling edge 1), band 20 %, left the band at 41.297 ns (falling edge 1) |
| schematic | tt | 0.05 to 20 | after_fall | limit found | 16.585 | 16.978 | qb 20.4 % of VDD from VDD at 399.555 ns (low phase 5), band 20 %, left the band at 65.511 ns (falling edge 0) |
| schematic | tt | 0.05 to 20 | before_rise | fails at the bottom, fails at 20 ns |  | 0.050 | Q 100.0 % of VDD from VGND at 30.579 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | tt | 0.3 to 20 | before_rise | limit found | 16.698 | 16.974 | qb 20.4 % of VDD from VDD at 66.580 ns (low phase 0), band 20 %, left the band at 65.531 ns (falling edge 0) |
| schematic | tt | 0.05 to 20, glitch of Q judged | mid_low | fails at the bottom, fails at 20 ns |  | 0.050 | Q glitches 11.6 % of VDD at 66.097 ns (high phase 6) while a capture keeps its value, band 10 % |
| schematic | ss | 0.05 to 20 | mid_low | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | mid_high | limit found | 6.976 | 7.142 | y 20.5 % of VDD from VDD at 62.949 ns (falling edge 1), band 20 %, left the band at 62.870 ns (falling edge 1) |
| schematic | ss | 0.05 to 20 | after_fall | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20 | before_rise | fails at the bottom, passes at 20 ns |  | 0.050 | qb 110.3 % of VDD from VDD at 30.615 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2) |
| schematic | ss | 0.3 to 20 | before_rise | no limit below 20 ns | 20.000 |  |  |
| schematic | ss | 0.05 to 20, glitch of Q judged | mid_low | limit found | 16.585 | 16.978 | Q glitches 10.5 % of VDD at 417.246 ns (rising edge 6) while a capture keeps its value, band 10 % |
| extracted | tt | 0.05 to 20 | mid_low | no limit below 20 ns | 20.000 |  |  |
| extracted | tt | 0.05 to 20 | mid_high | limit found | 6.062 | 6.206 | y 20.8 % of VDD from VDD at 57.411 ns (falling edge 1), band 20 %, left the band at 57.311 ns (falling edge 1) |
| extracted | tt | 0.05 to 20 | after_fall | no limit below 20 ns | 20.000 |  |  |
| extracted | tt | 0.05 to 20 | before_rise | fails at the bottom, passes at 20 ns |  | 0.050 | y 114.5 % of VDD from VGND at 58.417 ns (high phase 5), band 20 %, already out of band where its window opens at 27.917 ns (high phase 2) |
| extracted | tt | 0.3 to 20 | before_rise | no limit below 20 ns | 20.000 |  |  |
| extracted | tt | 0.05 to 20, glitch of Q judged | mid_low | limit found | 3.223 | 3.299 | Q glitches 10.4 % of VDD at 133.639 ns (rising edge 6) while a capture keeps its value, band 10 % |
| extracted | ss | 0.05 to 20 | mid_low | no limit below 20 ns | 20.000 |  |  |
| extracted | ss | 0.05 to 20 | mid_high | limit found | 11.951 | 12.234 | y 20.5 % of VDD from VDD at 93.681 ns (falling edge 1), band 20 %, left the band at 93.561 ns (falling edge 1) |
| extracted | ss | 0.05 to 20 | after_fall | no limit below 20 ns | 20.000 |  |  |
| extracted | ss | 0.05 to 20 | before_rise | fails at the bottom, passes at 20 ns |  | 0.050 | y 114.2 % of VDD from VGND at 58.417 ns (high phase 5), band 20 %, already out of band where its window opens at 27.917 ns (high phase 2) |
| extracted | ss | 0.3 to 20 | before_rise | fails at the bottom, passes at 20 ns |  | 0.300 | Q 100.0 % of VDD from VGND at 33.121 ns (low phase 2), band 10 %, already out of band where its window opens at 32.500 ns (falling edge 2) |
| extracted | ss | 1 to 20 | before_rise | no limit below 20 ns | 20.000 |  |  |
| extracted | ss | 0.05 to 20, glitch of Q judged | mid_low | no limit below 20 ns | 20.000 |  |  |

## Recommended CLK max_transition

The least limit over the variants and searches, less 20 % and rounded down (to 10 ps below 1 ns, to 0.1 ns above), capped at the last CLK slew of the kit's dfxtp_1 tables at the corner. A search that fails at its bottom gives no limit and is listed under the table.

| netlist | corner | binding variant | limit (ns) | kit's last slew (ns) | recommended (ns) |
|---|---|---|---|---|---|
| schematic | tt | mid_high | 3.457 | 1.5 | 1.5 |
| schematic, glitch of Q judged | tt | none | none, fails at the bottom | 1.5 | 1.5 |
| schematic | ss | mid_high | 6.976 | 5 | 5 |
| schematic, glitch of Q judged | ss | mid_low | 16.585 | 5 | 5 |
| extracted | tt | mid_high | 6.062 | 1.5 | 1.5 |
| extracted, glitch of Q judged | tt | mid_low | 3.223 | 1.5 | 1.5 |
| extracted | ss | mid_high | 11.951 | 5 | 5 |
| extracted, glitch of Q judged | ss | none | none below 20 | 5 | 5 |

The search from 0.05 ns of the schematic netlist fails the before_rise variant at tt at its bottom: Q 100.0 % of VDD from VGND at 30.579 ns (low phase 2), band 10 %, already out of band where its window opens at 30.417 ns (falling edge 2).

The search from 0.05 ns of the schematic netlist fails the mid_low variant at tt at its bottom: Q glitches 11.6 % of VDD at 66.097 ns (high phase 6) while a capture keeps its value, band 10 %.

The search from 0.05 ns of the schematic netlist fails the before_rise variant at ss at its bottom: qb 110.3 % of VDD from VDD at 30.615 ns (low phase 2), band 20 %, already out of band where its window opens at 30.417 ns (falling edge 2).

The search from 0.05 ns of the extracted netlist fails the before_rise variant at tt at its bottom: y 114.5 % of VDD from VGND at 58.417 ns (high phase 5), band 20 %, already out of band where its window opens at 27.917 ns (high phase 2).

The search from 0.05 ns of the extracted netlist fails the before_rise variant at ss at its bottom: y 114.2 % of VDD from VGND at 58.417 ns (high phase 5), band 20 %, already out of band where its window opens at 27.917 ns (high phase 2).

The search from 0.3 ns of the extracted netlist fails the before_rise variant at ss at its bottom: Q 100.0 % of VDD from VGND at 33.121 ns (low phase 2), band 10 %, already out of band where its window opens at 32.500 ns (falling edge 2).

## Glitch while a capture keeps the value

Largest excursion of Q and qb from their rails, in % of VDD, from the start of a rising edge that keeps the stored value to the start of the next falling edge, in the runs of the mid_low and mid_high searches, one row a slew. These windows are measured, and judged only in the searches that say so.

| netlist | corner | CLK slew (ns) | variant | Q (%) | qb (%) |
|---|---|---|---|---|---|
| schematic | tt | 0.050 | mid_low | 11.6 | 58.5 |
| schematic | tt | 1.000 | mid_low | 11.3 | 54.4 |
| schematic | tt | 2.115 | mid_high | 21.9 | 55.4 |
| schematic | tt | 3.075 | mid_high | 37.7 | 56.7 |
| schematic | tt | 3.377 | mid_high | 43.8 | 57.1 |
| schematic | tt | 3.457 | mid_high | 45.4 | 57.3 |
| schematic | tt | 3.539 | mid_high | 47.2 | 57.4 |
| schematic | tt | 3.709 | mid_high | 51.0 | 57.6 |
| schematic | tt | 4.472 | mid_low | 68.7 | 58.6 |
| schematic | tt | 9.457 | mid_low | 100.8 | 67.6 |
| schematic | tt | 13.753 | mid_low | 101.4 | 78.3 |
| schematic | tt | 16.585 | mid_low | 101.6 | 84.4 |
| schematic | tt | 16.978 | mid_low | 101.6 | 85.2 |
| schematic | tt | 17.380 | mid_low | 101.6 | 85.9 |
| schematic | tt | 18.213 | mid_low | 101.6 | 87.5 |
| schematic | tt | 20.000 | mid_low | 101.7 | 90.6 |
| schematic | ss | 0.050 | mid_low | 8.9 | 57.3 |
| schematic | ss | 1.000 | mid_high | 3.0 | 43.6 |
| schematic | ss | 4.472 | mid_high | 1.4 | 41.3 |
| schematic | ss | 6.503 | mid_high | 1.1 | 42.0 |
| schematic | ss | 6.815 | mid_high | 1.1 | 42.2 |
| schematic | ss | 6.976 | mid_high | 1.1 | 42.3 |
| schematic | ss | 7.142 | mid_high | 1.1 | 42.4 |
| schematic | ss | 7.843 | mid_high | 1.1 | 42.8 |
| schematic | ss | 9.457 | mid_high | 1.2 | 44.0 |
| schematic | ss | 13.753 | mid_low | 3.2 | 47.4 |
| schematic | ss | 16.585 | mid_low | 8.9 | 49.5 |
| schematic | ss | 16.978 | mid_low | 10.5 | 49.8 |
| schematic | ss | 17.380 | mid_low | 12.2 | 50.1 |
| schematic | ss | 18.213 | mid_low | 16.4 | 50.6 |
| schematic | ss | 20.000 | mid_low | 26.9 | 51.7 |
| extracted | tt | 0.050 | mid_low | 4.9 | 55.0 |
| extracted | tt | 1.000 | mid_high | 3.3 | 50.1 |
| extracted | tt | 2.115 | mid_low | 5.2 | 51.7 |
| extracted | tt | 3.075 | mid_low | 9.0 | 53.0 |
| extracted | tt | 3.223 | mid_low | 9.9 | 53.2 |
| extracted | tt | 3.299 | mid_low | 10.4 | 53.2 |
| extracted | tt | 3.377 | mid_low | 10.9 | 53.4 |
| extracted | tt | 3.709 | mid_low | 13.3 | 53.8 |
| extracted | tt | 4.472 | mid_high | 20.4 | 54.8 |
| extracted | tt | 5.393 | mid_high | 31.0 | 55.9 |
| extracted | tt | 5.922 | mid_high | 38.0 | 56.5 |
| extracted | tt | 6.062 | mid_high | 40.0 | 56.7 |
| extracted | tt | 6.206 | mid_high | 42.0 | 56.9 |
| extracted | tt | 6.503 | mid_high | 46.2 | 57.2 |
| extracted | tt | 9.457 | mid_high | 91.5 | 60.0 |
| extracted | tt | 20.000 | mid_low | 100.9 | 76.0 |
| extracted | ss | 0.050 | mid_low | 3.5 | 51.1 |
| extracted | ss | 1.000 | mid_high | 1.9 | 38.9 |
| extracted | ss | 4.472 | mid_high | 1.1 | 38.9 |
| extracted | ss | 9.457 | mid_high | 0.7 | 40.0 |
| extracted | ss | 11.405 | mid_high | 0.7 | 40.7 |
| extracted | ss | 11.951 | mid_high | 0.7 | 40.9 |
| extracted | ss | 12.234 | mid_high | 0.7 | 41.0 |
| extracted | ss | 12.524 | mid_high | 0.7 | 41.2 |
| extracted | ss | 13.753 | mid_high | 0.7 | 41.7 |
| extracted | ss | 20.000 | mid_low | 1.4 | 44.8 |
