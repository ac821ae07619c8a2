# Layout

Every leaf is drawn by `layout/generator.tcl` from its part list
(`layout/core.tcl` for the four core cells, `layout/discriminator.tcl`,
`layout/ladder.tcl` and `layout/bias.tcl`), and `layout/channel.tcl` places
the leaves of one channel in the channel cell. A cell is a stack of rows. Each row has its metal1 rails at
the bottom, its kit devices above them and a channel of metal5 tracks above
the devices, and every terminal reaches its net's track on a metal4 drop. Nets
listed in `lower` get a channel of their own below the rails of each row in
which they appear. A net with tracks in several channels is joined by metal4
risers, each placed at the free x nearest to the middle of the span that the
two tracks share. A part list without a `row` part is drawn as one row, as
before.

| Cell | Rows | Width (um) | Height (um) | Aspect ratio | Area (um2) |
|---|---|---|---|---|---|
| `csa_amp` | 2 | 297.7 | 175.8 | 1.69 | 52,337 |
| `csa_feedback` | 2 | 161.9 | 71.7 | 2.26 | 11,604 |
| `shaper_amp` | 3 | 176.7 | 98.5 | 1.79 | 17,406 |
| `shaper_network` | 3 | 102.5 | 73.7 | 1.39 | 7,551 |
| `discriminator` | 2 | 211.2 | 79.0 | 2.68 | 16,674 |
| `ladder` | 1 | 186.9 | 54.9 | 3.40 | 10,262 |
| `bias` | 1 | 135.0 | 36.4 | 3.71 | 4,917 |
| `channel` | | 547.3 | 347.6 | 1.57 | 190,211 |

The four core cells take 88,898 um2, against 99,346 um2 when each was one
row (aspect ratios from 4.2 to 10.0). The leaves of one channel take
133,728 um2, so the channel's aim of 0.12 mm2 is missed by the leaves
alone, and `csa_amp` with its filter capacitors C3 to C7 is the largest
part. The ladder and the bias are one row each, at aspect ratios a little
over 3. These figures are the GDS bounding boxes of the drawn cells, read
with KLayout on commit 9244950; the areas equal those that signoff printed
(CELL.area_um2) in the `.ci/run` of 889e918. The one-row figures were read the
same way on commit 0e06409.

## Rows of each cell

- `csa_amp`: the NMOS signal path, the bias devices and the bias resistors in
  the first row, with the input device at the left end beside the `in` and
  `vss` pins. The PMOS and the filter capacitors C3 to C7, now four units
  high, take the second row.
- `csa_feedback`: the feedback network, S1 with its bootstrap cluster and C2
  in the first row, the reset buffers in the second. The high-impedance nets
  `in` and `rf1` and the local lines of `gate` and `top` stay in the first
  row.
- `shaper_amp`: the tail, the input pair and the cascode bias in the first
  row, the output device, the NMOS mirror, R1, R2, C1 and C2 in the second,
  and the PMOS with the reset devices in the third. The reset drive stays in
  the channel below the third row.
- `shaper_network`: the capacitor C in two rows at the bottom and the
  switches, their drivers and R in the top row. The `sum` and `inner` risers
  from the capacitor rows never reach the top channel, where `switch_gate`
  and `dummy_gate` run as a shielded pair.

## Matching and grounding

- The input pair M1 M2, the PMOS folding sources M3 M4 and the NMOS mirror
  M16 M17 of `shaper_amp` are each drawn as A B B A, one pair to a row, and
  all three are centred at x = 60.54 um. The generator prints each pair's
  centre to `build/layout/magic.log`, and the `space` parts before the pairs
  are set from it. A change of any part to the left of a pair moves that pair
  off the common centre, so the spaces must be set again.
- Each row of C in `shaper_network` starts and ends with a dummy unit whose
  plates are both on `vss` (`cap_dummies`). LVS drops these shorted units.
  The C2 unit of each row sits next to the dummy at its left end.
- The source and the substrate ring of the `csa_amp` input device M1 reach
  the `vss` pin on a track of their own (`strap`), which meets the shared
  `vss` track only at the pin. The detector return is joined at that pin, so
  that no rail or guard-ring current of the other devices flows in the input
  loop.

## Channel cell

The leaves stand in two columns either side of a routing channel of
vertical metal4 tracks, and each leaf's ports, which the generator carries
to the leaf's left edge, face the channel: the left column (`csa_feedback`,
`csa_amp`, `shaper_network` from the top) is mirrored. The right column holds
`ladder`, the upper and the lower `discriminator` and `shaper_amp`. Both
columns are stacked from the bottom, so that `shaper_network` and
`shaper_amp` sit side by side and `sum` runs 8 fF of route (the extraction
of the channel cell on commit 9244950, less that of its leaves). A metal5 stub
joins each port to its net's track, and the script refuses a placement in
which two stubs of different nets would share a line.

- `vdd` and `vss` run as 4 um metal5 rails along the bottom edge, with 2 um
  tracks up the channel.
- `in` leaves on the top edge. Every other pin (the reset and mask inputs,
  the hits, `cmp_upper`, the four bias currents and `vref`) leaves on the
  bottom edge, on metal4.
- The tracks run from left to right as the left column's nets, those of
  both columns, then the right column's. A vss shield track stands between
  every group of sensitive nets (`in`, `csa`, `sum`, `shaper`, the taps) and
  every switching one, as long as the longer of its neighbours. Without the
  shields, `rst_amp` beside `csa` coupled 20.6 fF and the extracted channel
  recovered in 235 ns (`doc/design_failures.rst`).
- The route loads that `netlist/channel.spice` places for the benches
  (`channel_wires`) come from this cell's extraction, less that of its
  leaves.

`signoff/channel_layout.toml` judges the cell: DRC, LVS against
`netlist/channel.spice` without its route loads (the Makefile writes that
netlist), extraction, the LEF that Magic writes, and recovery after 5 fC on
the whole extracted cell at four corners. The planted fault
`tests/faults/upper_threshold_on_lower_tap.patch` routes the upper
discriminator's threshold to `vtl` and must fail LVS.
