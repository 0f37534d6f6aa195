# farpaircells

SG13G2 layout primitives for neutralized differential RF gain stages, and
the blocks built from them. Each primitive is a Python generator that draws
its layout with klayout.db and writes the matching SPICE subcircuit in the
same call. The core block is a two-stage inductorless differential
common-source LNA at 1.2 V with cross-coupled Cgd neutralization, fed by a
constant-gm bias reference.

The five primitives are built and signed off: the guard ring, the
common-centroid differential pair, the cross-coupled neutralization
capacitor, the low-voltage cascode mirror (nmos and pmos) and the rppd
resistor array. The LNA and its bias reference exist as schematics
written from src/farpaircells/design.toml, in three forms. Their dc,
start-up, S-parameter and two-tone benches run on the schematic at every
corner (doc/lna.rst), as do the ports bench through DC blocks and the
common-mode kick bench. The neutralization and gate-bias sweeps of each
stage are built (doc/neutralization.rst, doc/bias.rst), with the Cn ratio
at which the chosen form's least mu first falls under 1, as are the
sizing study (doc/sizing.rst), the source-impedance study
(doc/source_impedance.rst) and the L9 screen of the capacitor's geometry
(doc/neutcap_screen.rst). The bias reference is laid out, DRC and LVS
clean, and its own rows run on its extracted netlist at every corner, with
a planted fault on its start-up (doc/lna.rst, section 9). The core block
is laid out from the primitives, DRC and LVS clean, with every DC track
sized from its branch current and four planted faults on its guard rings
(doc/lna.rst, section 10), so every row of the block now runs on the
extracted netlists of both cells. signoff/pending lists every row, cell,
fault, study and view that is still open.

## 1 Use

Two commands build and check everything from a clean clone. Both set up a
virtual environment in build/venv on first use.

    make test       # pytest
    make            # every layout and netlist, then every signoff run
    make screen     # the capacitor screen's cells and report alone

`make` runs signoff/primitives.toml, signoff/lna.toml and
signoff/neutcap_screen.toml, and then prints the capacitor screen's
response table and factor contributions from the last run's report.
signoff/neutcap_screen.toml is written by
`python -m farpaircells.study.neutcap_screen config`.

`make` signs off the form of the core block that design.toml selects,
`cdeg` since the sizing study. The other forms are run on the same
benches with, for example,
`signoff sim signoff/lna.toml dc su sp iip3 --schematic -D form=_plain`.

The studies run outside CI, each ngspice run in its own folder under
build/ with one thread, `--jobs` runs at once:

    python -m farpaircells.study.neutralization --jobs 8 --plot doc/figures/neutralization.png
    python -m farpaircells.study.bias --jobs 8 --plot doc/figures/bias.png
    python -m farpaircells.study.cliff --jobs 8
    python -m farpaircells.blocks.lna --study build/study/cn_1p2 --scale 1.2
    signoff sim signoff/lna.toml sp ports kick --schematic -D cells=build/study/cn_1p2

The sizing study and the source-impedance study run the same way, each
trial of the sizing study in its own folder under build/sizing/ with its
Optuna journal beside it:

    python -m farpaircells.study.sizing run --form cdeg --sampler tpe --trials 170 --jobs 2
    python -m farpaircells.study.sizing report build/sizing/cdeg_tpe.journal:cdeg_tpe --plot PNG
    python -m farpaircells.study.source_impedance --jobs 4 --plot doc/figures/source_impedance.png

A second worker joins a sizing study on another machine with the same
`--journal` and `--name` and its own `--worker K`.

The layout pictures in doc/figures/ are written from the GDS after
`make gds`, and the branch-current table from the schematics:

    python -m farpaircells.picture build/gds/cgm_bias.gds doc/figures/cgm_bias_layout.png
    python -m farpaircells.picture build/gds/lna.gds doc/figures/lna_layout.png --width 1200
    python -m farpaircells.blocks.currents
    python -m farpaircells.blocks.lna --tracks

The third line of the first block writes a study netlist, the block with its neutralization
capacitors as ideal elements at 1.2 times design.toml's value and its
pairs finger by finger, which the fourth runs on the benches. A study
netlist goes to build/ only and is never a signed-off view. The plots in
doc/figures/ are written by the first two lines and committed with them.
Run the modules with `PYTHONPATH=src build/venv/bin/python`, after
`pip install -e '.[study]'` into the venv for the plots.

## 2 Required tools

The tools below must be on the PATH, with the ihp-sg13g2 kit under
`$PDK_ROOT`.

| tool       | version | used for                                    |
|------------|---------|---------------------------------------------|
| signoff    | 1.6     | sign-off: DRC, LVS, extraction, benches     |
| ngspice    | 45      | benches, through signoff                    |
| KLayout    | 0.30    | layout generation (Python module), DRC      |
| Magic      | 8.3     | extraction, through signoff                 |
| netgen     | 1.5     | LVS, through signoff                        |
| OpenVAF    | reloaded | Verilog-A hand-over view (not built yet)   |
| Python     | 3.11    | generators, checks and tests                |

The generators, checks and tests run in build/venv, which `make` builds
on first use from python3.11, found on the PATH, or from python3 where no
python3.11 is found; the Makefile stops with a message naming both
versions if that one is not 3.11. .ci/run puts /usr/local/bin, /usr/bin
and /bin first on the PATH, as a new user's shell has them, so the venv
is built from the system's python3.11 where there is one, and installs
python3.11 and python3.11-venv through apt where there is none (design
review R24).

`signoff` is the project's sign-off. Its last line is the verdict, and only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in signoff/pending.

## 3 Layout

The repository is laid out as follows.

| folder                     | contents                                       |
|----------------------------|------------------------------------------------|
| src/farpaircells/kit.py    | SG13G2 layers, the layout rules used, PCells   |
| src/farpaircells/geometry.py | drawing helpers                              |
| src/farpaircells/cells/    | one generator per primitive                    |
| src/farpaircells/blocks/   | the schematics and layouts of lna and cgm_bias, the DC current ratings and the branch-current table's writer |
| src/farpaircells/picture.py | PNG of a layout for the datasheets            |
| src/farpaircells/design.toml | sizes of both blocks, and the form selected  |
| src/farpaircells/currents.toml | branch currents at 1.26 V at every corner, written by `python -m farpaircells.blocks.currents` |
| src/farpaircells/rf.py     | mu, K, Gmax, the -3 dB band and NF at 290 K    |
| src/farpaircells/study/    | the hand budget of the core block, Cgd of its stage devices, the neutralization and gate-bias sweeps, the Cn cliff, the sizing study, the source-impedance study, the capacitor screen |
| src/farpaircells/checks/   | the guard-ring check                           |
| src/farpaircells/benches/  | the pair's coupling balance bench, the writers of the capacitor, mirror and resistor decks, the post scripts of the lna dc, start-up, S-parameter, two-tone, ports and kick benches, the reference's own bench |
| cells/                     | subcircuits written by the generators; lna and cgm_bias in the selected form, lna_FORM and cgm_bias_FORM in the others |
| benches/                   | ngspice decks that signoff runs; neutcap.sp, neutcap_screen.sp, cascmirror.sp and rppdarray.sp are written by `make benches` |
| signoff/                   | sign-off configurations, locked limits, pending |
| tests/                     | pytest, own inputs and their builders in tests/cases/, planted faults in tests/faults/ |
| doc/                       | primitives datasheet, lna datasheet, neutralization, bias, sizing, source-impedance and capacitor-screen reports, the design review; doc/figures/ holds the study plots, doc/sizing_fronts.csv the sizing study's fronts |

## 4 Build times

The budget for `.ci/run` is 60 minutes on 2 cores, installs included. The
times below were taken on 2026-12-23 from a clean clone of commit
5c07156 with an empty HOME and PATH set to /usr/local/bin:/usr/bin:/bin,
where python3 is 3.13 and the venv is built with python3.11 (design
review R24). The 2-core column is `.ci/run` pinned to two cores of the
development machine with `taskset -c 0,1`. The other column is each step
run on the six other cores (`taskset -c 2-7`) of the same machine while
that run went on, with the venv in place.

| step                                      | 2 cores | 6 cores |
|-------------------------------------------|---------|---------|
| install and `make test`                   | 87 s    |         |
| `make test`                               |         | 67 s    |
| `make gds`                                |         | 1.5 s   |
| `signoff run signoff/primitives.toml`     |         | 51 s    |
| `signoff run signoff/lna.toml`            |         | 641 s   |
| `signoff run signoff/neutcap_screen.toml` |         | 8.1 s   |
| `make` (these four and the screen report) | 1595 s  |         |
| whole `.ci/run`                           | 1683 s  |         |

The lna run grew from 221 s on 8 cores at 609d94e when the core block got
its layout, because every bench now simulates both cells extracted,
finger by finger and with wire resistance. On one core the two-tone
bench takes about 2.5 minutes a corner and the kick bench about 2 minutes,
with their 20 ps largest step (lna and cgm_bias datasheet, section 10.5),
and the start-up bench about a minute.

pytest runs in one process, so `make test` takes as long on 6 cores as
on 2. Of its 67 s, about 27 s are the sizing study's tests, which run
the study's decks at tt on design.toml's sizes, two trials of the study
and two workers on one journal.

The studies run outside CI. On 8 cores the neutralization sweep takes
60 s, the bias sweep 9 s and the Cn cliff about 3 minutes, and the sp,
ports and kick benches on one study netlist at the eight corners about a
minute. A sizing trial takes
16 to 27 s with two at once on two cores, and a study of 140 to 180
trials 25 to 33 minutes there (Sizing study of the core block, section
2.3). The source-impedance study takes about 5 s on 4 cores. CI runs two
trials of the sizing study in pytest.
