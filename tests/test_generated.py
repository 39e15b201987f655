# ----------------------------------------------------------------------------
# test_generated.py    Generated netlists match their generators
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

SPICE = Path(__file__).resolve().parents[1] / "spice"


def test_trim_dac_matches_its_generator():
    spec = importlib.util.spec_from_file_location("gen_trim_dac", SPICE / "gen_trim_dac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.netlist() == (SPICE / "trim_dac.sp").read_text()
