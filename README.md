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

<!-- budget -->
