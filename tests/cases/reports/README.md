# Mutated layout reports (tests/t_reports.tcl)

Clean originals: `tests/fixtures/reports/` (a clean `make bgr-layout` / `make bgr-lvs` run: Magic DRC log, KLayout report
database trimmed to 4 of its 161 rule categories and still loadable by KLayout, netgen `lvs.out`, the layout and schematic
LVS netlists, the guard-ring output). Each file here is one of them with one fault; expected counts in the test.

| file | made from | fault |
|---|---|---|
| `drc_magic_one_box.txt` | `drc_magic.txt` | one `DRC_RULE` line (capm.11, the `mim_spacing_cut` fault's rule and first box), `DRC_BOXES: 1` |
| `klayout_one_item.lyrdb.xml` | `klayout_drc.lyrdb.xml` | one `<item>` (m3.3cd), copied from the KLayout report of the `mim_spacing_cut` layout |
| `lvs_property_errors.txt` | netgen on the fixture netlists, schematic XM1 W=4 -> 5 | "Property errors were found" (one w mismatch) |
| `lvs_do_not_match.txt` | netgen, schematic XMn2 gate o1 -> o1z | "Netlists do not match." |
| `lvs_pin_failure.txt` | netgen, schematic top .subckt with an extra port `extra_pin` | "Top level cell failed pin matching." |
| `bgr_lay_missing_pin.spice` | `bgr_lay.spice` | port ibias_p_5u_2 dropped from the top `.subckt bgr` (held with the clean `lvs_out.txt`) |
| `guardring_one_bad.txt` | `guardring.txt` | the li ring line BAD |
| `empty.txt` | - | an empty report (every reader: missing) |
