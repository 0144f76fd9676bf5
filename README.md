# Rusquad

Rusquad is a Tcl library of Magic layout primitives for IHP SG13G2 SiGe RF
work. Its first block is a double-balanced upconversion Gilbert mixer on one
3.3 V supply: a CMOS noise-cancelling transconductor for a DC to 500 MHz
baseband, an npn13G2 switching quad, an emitter-coupled LO buffer and a
resistive load. The npn13G2 bodies are drawn by the kit's SG13_dev PCell
through KLayout, and everything around them is drawn by Magic Tcl. This
release carries the switching quad and the primitives npn_device,
guard_ring, npn_quad, mos_mirror, npn_pair, resistor_array and cap_bank,
each with a test cell, through DRC, LVS and extraction, the
transconductor's schematic with its benches and its MOS device arrays
drawn and signed off on the reduction of their extracted netlists, and the
mixer's schematic with its LO buffer, load, bias, decap and emitter clamp
cells.

## 1 Set-up

Two commands are used. The first builds every layout and netlist from
source and runs the sign-off, the second runs the tests.

```
make signoff
make test
```

CI runs both through `bash .ci/run` on a clean clone, and between them
`make balance`, which prints the extracted capacitance balance of the
npn_pair, MOS, resistor and capacitor test cells and of the
transconductor's arrays and fails if the npn_pair's sides differ by
more than 2 %, `make passives`, which prints the values of the resistor
and capacitor test cells from their extracted netlists and their
schematics,
and `make mixer`, which runs the mixer schematic's operating-point, start-up,
match and LO drive benches at the specification's three corners and
fails if either of the bias cell's two references, the PTAT and the CTAT
core, does not return after the supply ramp, and the feedthrough bench
without mismatch, as many runs at once as the machine has cores. The
sign-off itself runs the mixer's rows at five corners, the
specification's three and the two ends of the corner space that
signoff/mixer.toml keeps as corners, the supply's worst and vce_max's
worst. There it runs the twotone and match benches, and the swing
bench's short form over the LO drive range for the vce_max row and the
project's reverse-bias goal. It also runs the feedthrough bench over 30
mismatch seeds at tt and the planted faults. Outside CI, `make gm-cell`
runs the transconductor's benches on its schematic, `make mixer-twotone`
the twotone bench's long form and its LO range at the five corners, its
common-mode range, a level sweep and the swing bench's long form beside
it, `make study-feedthrough` the feedthrough over 300 seeds, `make
study-quad-mismatch` the quad alone over 30, `make study-corners` the
mixer at the 80 ends of the specification's ranges and `make
study-reduction` the N2-like test array and the N2 array on signoff's
extracted netlist, on its reduction by `scripts/reduce_netlist.py` and on
its schematic,
each printing the figures of its datasheet.

## 2 Tools

The following tools are needed. They are taken from the machine, and the
kit is found under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Use |
|---|---|
| signoff | sign-off of the configuration signoff/mixer.toml |
| KLayout | npn13G2 bodies from the SG13_dev PCell, with KLAYOUT_PATH at the kit's klayout folder |
| Magic | layouts from the Tcl primitives, with the kit's magicrc |
| Netgen, ngspice | used by signoff for LVS and simulation |
| IHP SG13G2 kit | models, decks, PCells and Magic technology |
| Python 3 with NumPy | bench post-scripts and their tests |

## 3 Sign-off verdict

The last line of `signoff run signoff/mixer.toml` is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending with its reason and that the block is not signed
off. The locked specification is signoff/mixer.limits.toml, which the
configuration includes. Rows keyed `release:` are parts, faults, views and
studies not built yet, which signoff does not judge, and no release is cut
while any row of signoff/pending stands.

## 4 Layout

| Folder | Contents |
|---|---|
| rusquad/ | the Magic Tcl primitives |
| scripts/ | the PCell script, the Magic batch driver and the runner of make's bench cases |
| layout/ | one Magic script for each cell |
| cells/ | hand-written SPICE schematics |
| benches/ | ngspice benches that signoff runs, with their post-scripts |
| studies/ | decks and scripts run outside CI by `make studies` |
| doc/ | primitives, transconductor and mixer datasheets, design review |
| tests/ | tests of the primitives, the PCell script, the benches and their post-scripts, with a behavioural mixer for the twotone bench, the quad on behavioural tails for the feedthrough bench, and the planted faults in tests/faults |
