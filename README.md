# dense-pulse

dense-pulse is a small add-on library for sky130_fd_sc_hd. It gives designers of CAM match resolution and arbiters the clocked priority-encode gates of *High Speed Performance and Energy Efficient 256-bit CMOS Priority Encoder* (MS-CMOS lookahead gates, M2CMOS decision blocks and the dynamic-inversion priority cell), and later the single-phase registers and pulsed latches that feed them. Every cell is drawn on the hd template, so it sits in hd rows, abuts hd cells on both sides and shares their taps.

<!-- design -->

## Setting up and testing

Two commands set up a fresh machine and test it:

```
make setup      # Python venv with the pinned packages of requirements.txt
make test       # rebuilds every cell and view, runs our tests, then `signoff run`
```

`make` alone builds the layouts and LEF views into `build/`.

The project needs the machine's `signoff` command, which is the library's sign-off. Only its last line, `SIGNOFF PASS`, means the library is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which `make test` prints.

<!-- tools -->

<!-- template -->

<!-- sizing -->

## Sizing

Each cell has one size table, `cells/<family>/<cell>.sizes.toml`, which lists every device with its nets, total width, finger count and the rule that set it. The schematic writer and the layout generator both read this table by device name, so the schematic is never derived from the layout. `python -m dense_pulse.sizing` writes the tables, the schematics `cells/<family>/<cell>.spice`, the log `cells/sizing.log` and the report `cells/sizing.md`. With `--check` it rebuilds them in memory and prints a diff if a committed file differs (`make sizing` runs this, and so do the tests).

The rules follow section 4A of the paper, with SKY130 values:

| rule | value |
|---|---|
| unit nMOS | 0.42 um nfet_01v8, the smallest legal width |
| unit pMOS | the pfet_01v8_hvt width whose saturation current at tt, 25 C and \|Vgs\| = \|Vds\| = 1.8 V reaches that of the unit nMOS, rounded up to 0.01 um (from `tech/unit_pmos.toml`) |
| critical path | the series-equivalent width 1/sum(1/w) of every critical path is at least the unit nMOS times the drive |
| skew ratio | non-critical devices get their balanced width over 4 in MS-CMOS gates (2 in M2CMOS blocks), at least 0.42 um |
| footer | at least half of the total width of the devices it serves |
| keeper | 10 % of the pull-down width it fights, at least 0.42 um |
| drive | drive 2 doubles the critical network and the footer |
| fingers | nMOS fingers up to 0.65 um, pMOS fingers up to 1.0 um, the fewest equal fingers with the total rounded up to split evenly |
| grid | every width a multiple of 0.005 um, every length 0.15 um |

All widths are computed in whole nanometres with exact fractions, so a rule such as 10 % of 4.20 um lands on 0.42 um without float noise. When a floored rule gives exactly 0.42 um, the device sits on the minimum just as if the minimum had won, and we log it as a tie. A keeper that fights 4.20 um is therefore 0.42 um with a tie in the log, while one that fights 4.25 um is 0.425 um and is not logged. The log also lists every choice that the rules leave open, such as the size of a precharge device.

The unit pMOS comes from one ngspice process (`python -m dense_pulse.sizing --unit-pmos`, about 10 s). It bisects the pMOS width in 0.01 um steps between 0.42 and 4.00 um, at most 12 steps, and then rewrites `tech/unit_pmos.toml` and every output. The record also holds a hand estimate, the nMOS current over the pMOS current at 1.0 um, scaled linearly in width. The loader refuses a record whose search result and hand estimate differ by more than 10 %, whose currents do not bracket the nMOS current, or whose nMOS current is far from 0.2 mA (which would point to a unit error in the widths).

`dense_pulse/spice.py` runs each deck with `ngspice -b` in its own folder under `build/`, next to a `.spiceinit` with the kit's settings and one thread. It raises on a non-zero exit, on any error line, and on a wanted value that is missing, printed twice or unreadable.

The report estimates each cell's width from a fold of its busier row into diffusion strips and sets it beside the kit counterpart's width from the kit LEF. Once a drawn layout's LEF is committed as `cells/<family>/<cell>.lef`, the report also gives the drawn width, so the generator must be rerun after that commit.

<!-- budget -->
