import importlib.util
import pathlib
import re

SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"


def generator():
    spec = importlib.util.spec_from_file_location("trim_dac", SPICE / "trim_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_the_generated_one():
    assert (SPICE / "trim_dac.spice").read_text() == generator().netlist()
    assert (SPICE / "trim_dac_iq.spice").read_text() == generator().netlist("trim_dac_iq")


def test_variant_units_are_longer_and_nothing_else_differs():
    mixer = generator().netlist().replace("l=4 ", "l=6.8 ").replace("trim_dac", "trim_dac_iq")
    assert generator().netlist("trim_dac_iq").splitlines()[7:] == mixer.splitlines()[6:]


def test_binary_groups_hold_one_to_thirty_two_units():
    text = generator().netlist()
    for bit in range(6):
        units = re.findall(rf"^xu{bit}_\d+ group{bit} nbias vss vss", text, re.MULTILINE)
        assert len(units) == 2 ** bit
    assert len(re.findall(r"^xu\d", text, re.MULTILINE)) == 63


def test_a_set_bit_steers_its_group_to_if_p():
    text = generator().netlist()
    for bit in range(6):
        assert re.search(rf"^xsp{bit} if_p trim{bit} group{bit} ", text, re.MULTILINE)
        assert re.search(rf"^xsn{bit} if_n bar{bit} group{bit} ", text, re.MULTILINE)
