# Honwick

Honwick is a Tcl library of parameterised layout primitives for the 1.2 V
devices of the IHP SG13G2 process, and the analog blocks built from them.
Each primitive is one Tcl proc that draws its cell in Magic and writes the
matching SPICE subcircuit. The first block is a two-stage Miller op-amp, the
input driver of an 8-bit SAR ADC, whose capacitor DAC (`sar8_dac`) and
StrongARM comparator (`sar8_comp`) are the ADC's first blocks.

The library holds the common-centroid pair (`pair_n`, `pair_p`), the ratioed
mirror (`mirror_n`, `mirror_p`), the cap_cmim array (`caparray`), the two
guard rings (`ring_psub`, `ring_nwell`) and the switch (`switch_n`,
`switch_p`, `switch_tg`), each at three sizes. The op-amp is
drawn whole from them and judged by signoff on its extracted layout. In the
spec check of `signoff run signoff/miller_opamp.toml` on commit 20950a1,
whose Rz and Cc allow for the input device's gate on OUT in the buffer, the
op-amp's worst figures over its fourteen corners were 60.37 dB of gain,
22.98 MHz of UGF (21.64 MHz in the loop), 61.91 deg of phase margin
(58.20 deg in the loop, by double injection), 141.6 uA, an offset from
-1.33 to 2.01 mV at mean less and plus 3 sigma and an input range of 0.182
to 0.541 V, on 13,861 um2 (`doc/datasheet.rst`). The
span that it allows the SAR ADC, over the corners, the cap_cmim crossings
and the skewed MOS corners, is 0.28 to 0.53 V, an LSB of 0.9766 mV
(`doc/recentre.rst`, The span with the skewed corners). The ADC's DAC, a
binary array of 256 cap_cmim units of 1.6 um with nmos bottom-plate
switches, met its rows after extraction at every corner in `signoff run
signoff/sar8.toml` on commit 0cc6ea2: at most 0.322 LSB of DNL and
0.388 LSB of INL from the behavioural loop on its weights, 0.351 LSB of DNL
in the worst of 40 mismatch samples, and 1.904 pF of load on VIN
(`doc/sar8_dac.rst`). What is still open is listed, with its reason, in
`signoff/pending`.

## Commands

    make signoff    # build every layout and netlist from source, then sign them off
    make test       # run the tests; prints "N passed, N failed"
    make mc200      # 200 mismatch samples of the extracted op-amp, not run by CI
    make tables     # regenerate the device tables in sizing/tables from the kit

`make` alone builds the cells of the size table `lib/sizes.tcl` into `build/`
(`build/mag/*.mag` and `build/spice/*.spice`). `make check-rings` runs our own
stand-in for lvs on the ring cells (see `signoff/pending`), and
`make check-structure` checks every cell's guard ring and dummies in its GDS
(`rules/structure.py`), and `make check-rules` measures rule LU.b and the
wide-metal spacing rules, which the kit's deck leaves unmeasured, on every
library and edge cell, on the op-amp and on the ADC's DAC and comparator
(`rules/lu_b.py`, `rules/wide_metal.py`), the wide-metal spaces across a notch
or a hole within one shape among them. `make edges` draws each primitive at the edges of its
parameter ranges (`lib/edge_sizes.tcl`) and runs signoff's drc and lvs and the
structure check on those cells. `make check-lists` checks that each signoff
configuration lists the cells of its size table, and `make pair-caps` prints
the wiring capacitance of each pair's gates and drains. `make opamp-caps` prints
that of the op-amp's signal nets, from the netlist that `signoff extract` writes. `make sizing` runs
the op-amp's sizing procedure (`doc/sizing.rst`) on the device tables
committed in `sizing/tables`, which `make tables` regenerates from the kit
and `make tables-check` holds to a fresh tt, 27 C run, and `make opamp` draws the op-amp's layout and writes its
netlist from its primitives (`doc/opamp_layout.rst`, `doc/opamp_schematic.rst`).
`make crossings` runs the op-amp's ac, loop and range benches and the
primitives' benches at the corner crossings and the skewed MOS corners,
outside CI (`doc/crossings.rst`). `make span` runs the ac bench over a grid
of input common modes and the range bench at the same corners, and chooses
the ADC's span from them (`characterise/span.py`, `doc/recentre.rst`).
`make sweep GRID=characterise/grids/recentre.tcl` runs the op-amp's ac, loop,
op and range benches over a grid of its sizes at every corner and crossing
and prints each point's worst figure of every row (`characterise/sweep.tcl`,
`doc/recentre.rst`); `SWEEP_EXTRACTED=1` judges the extracted layouts.
`make lef` writes the op-amp's LEF abstract (`views/lef.tcl`) into
`build/lef/`, and `make` runs it too; `views/lef/miller_opamp.lef` is the
committed copy, which signoff's rebuilt check holds equal to it.
`make datasheet` writes the op-amp's datasheet from signoff's report into
`build/datasheet/` and compares it with `doc/datasheet.rst`. `make views`
compiles the op-amp's Verilog-A model (`views/veriloga/`) with OpenVAF,
`views/fit_model.tcl` fits its parameters at a corner from signoff's run,
and `make check-model` runs the ac, loop, offset and step benches on the
model and on the extracted netlist and compares them (`doc/views.rst`).
`make opamp-gds` writes its GDS, from which `characterise/layout_png.py`
(`klayout -zz`) draws the picture in `doc/`.
`make mc200` runs the yield bench at both slow 1.08 V corners and the offset
bench at tt on 200 mismatch samples each and counts the yield with
`sizing/yield.tcl` (`doc/mc200.rst`). On the op-amp of commit 20950a1, run
as `make mc200 MC200_JOBS=6` on the build machine's eight cores, with six
runs at a time, it took 212 s (under 4 minutes).
`.ci/run` is what CI runs: it installs, builds, tests, signs off and prints
the open items.

## CI

`.ci/run` must end within 60 minutes on two cores, and it does not at
present. On a clean clone of commit cc8e1ff with an empty HOME, held to two
cores by `taskset -c 0,1` on the build machine with its other cores idle, it
passed in 5058 s (84 minutes). The ADC's signoff took 2855 s of that, its
spec check 2419 s (the DAC's bench and the comparator's comp and
comp_offset benches) and its faults 436 s, and the op-amp's signoff 1573 s,
its spec check 826 s and its faults 747 s, most of it the 520 offset runs
of the shortened input device. The sizing step took 165 s, with `make
tables-check` making the tt, 27 C tables afresh beside the sizing report on
the committed tables (making all nine tables had taken 656 s on commit
f5d16d3), the tests 242 s and the model check 85 s. On commit 0cc6ea2,
before the comparator, the same run took 2256 s, with 1279 s for the
op-amp's signoff and 576 s for the ADC's, on commit 39a67d5, before the
ADC, 1300 s, and on the first layout (commit d012488) 2397 s.

## Sign-off

Sign-off is the `signoff` command on the build machine, run as
`signoff run signoff/primitives.toml`, `signoff run signoff/miller_opamp.toml`
and `signoff run signoff/sar8.toml`. Its last line is the verdict, and only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
miss is on the pending list, which is not a sign-off.

The specification is locked. `signoff/primitives.limits.toml`,
`signoff/miller_opamp.limits.toml` and `signoff/sar8.limits.toml` are copies
of the locked files and are never edited here.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | drawing and extracting the cells (`lib/run_magic` runs every Magic script and exits 1 on any Tcl error) |
| KLayout's Python module, on `$PYTHON_EXE` | the structure check and our rule checks (`rules/`), reading the cells' GDS in tests, and reading the limits files with tomllib (`sizing/spec_limits.py`) |
| ngspice 45 | benches |
| KLayout and Netgen | DRC, LVS and extraction, run by `signoff` |
| signoff | the project's sign-off |
| GNU make, Tcl 8.6 with tcltest and tcllib | build, tests, and reading signoff's CSV and JSON |
| xschem 3.4 | the op-amp's symbol and its testbench, netlisted in batch mode by a test |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots |
| OpenVAF | compiling the op-amp's Verilog-A model for ngspice |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`, and `make` sets
`PDK=ihp-sg13g2`. It copies the kit's `.spiceinit` beside the benches.

## Layout of the repository

| Folder | Contents |
|---|---|
| lib/ | the primitive procs, `tech.tcl` (the kit's rules), `sizes.tcl` (the sizes) and the package index |
| benches/ | ngspice decks, the DAC bench's post script with the ADC's behavioural conversion loop (`sar8_dac_post.py`, `sar8_loop.py`), and the comparator's benches: the comp bench's command, deck and post script (`sar8_comp.py`, `sar8_comp.sp`, `sar8_comp_post.py`), its noise deck and fit (`sar8_comp_noise.sp`, `sar8_comp_noise_fit.py`) and the offset deck (`sar8_comp_offset.sp`) |
| sizing/ | device sweeps, their tables and the op-amp's sizing procedure |
| blocks/miller_opamp/ | the op-amp's sizes, its netlist script and its layout script |
| blocks/sar8/ | the SAR ADC's blocks: the DAC's and the comparator's sizes, netlist scripts and layout scripts (`dac_*.tcl`, `comp_*.tcl`) |
| rules/ | our own layout checks |
| characterise/ | measurements of the drawn cells beside the benches, and the sweep of the op-amp's sizes with its grids |
| signoff/ | configurations, the locked limits and the pending list |
| views/ | the op-amp's hand-over views: the LEF generator and its committed copy (`views/lef/`), the xschem symbol and testbench (`views/xschem/`), the datasheet generator, and the Verilog-A model with its fitted parameters, fit and check (`views/veriloga/`) |
| tests/ | tcltest suites, `tests/cases` for inputs that we write |
| doc/ | design notes (`primitives.rst`, `sizing.rst`, `opamp_schematic.rst`, `opamp_layout.rst`, `opamp_wiring.rst`, `opamp_faults.rst`, `opamp_benches.rst`, `crossings.rst`, `recentre.rst`, `attempts.rst`, `mc200.rst`, `views.rst`, `sar8_dac.rst`, `sar8_comp.rst`), the generated datasheet (`datasheet.rst`, with its plots) and the table of the design review's findings (`design_review.rst`) |
