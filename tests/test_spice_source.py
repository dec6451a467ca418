"""benches/spice.py: the words that name what a bench's netlist, or a finished run, simulated."""
import spice


def test_netlist_source_names_extracted_cells(tmp_path):
    n = tmp_path / "cells.spice"
    n.write_text(".subckt qosc a b\n.ends\n")
    assert spice.netlist_source(n) == "schematic"
    n.write_text("* cap_bank, extracted by signoff\n.subckt cap_bank p n\n.ends\n"
                 "* cap_bank, extracted by signoff (again)\n")
    assert spice.netlist_source(n) == "schematic, cap_bank extracted"


def test_run_source_prefers_the_folder_netlist(tmp_path):
    assert spice.run_source(tmp_path) == "source not recorded"
    assert spice.run_source(tmp_path, "schematic") == "schematic"
    (tmp_path / "cells.spice").write_text("* cap_bank, extracted by signoff\n")
    assert spice.run_source(tmp_path, "schematic") == "schematic, cap_bank extracted"
