import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from stress import logical_lines

SPICE = Path(__file__).resolve().parents[1] / "spice"
KIT = "sky130_fd_pr__"
RAILS = ("vdd", "vss")
FIRST = ("_first", {"inp": "clkp", "inn": "clkn", "ib_first": "ib", "outp_first": "outp", "outn_first": "outn"})
SECOND = ("_second", {"outp_first": "clkp", "outn_first": "clkn", "ib_second": "ib",
                      "outp_second": "outp", "outn_second": "outn"})


def subcircuit(text, name):
    """Devices of one subcircuit: instance name to (nodes, model and parameters)."""
    devices = {}
    inside = False
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt" and tokens[1] == name:
            inside = True
        elif tokens[0] == ".ends" and inside:
            return devices
        elif inside:
            if tokens[0][0] == "x":
                models = [index for index, token in enumerate(tokens) if token.startswith(KIT)]
                if not models:
                    raise ValueError(f"{name}: no kit model in {line!r}")
                split = models[0]
            elif tokens[0][0] == "c" and len(tokens) == 4:
                split = 3
            else:
                raise ValueError(f"{name}: unexpected line {line!r}")
            if tokens[0] in devices:
                raise ValueError(f"{name}: {tokens[0]} appears twice")
            devices[tokens[0]] = (tuple(tokens[1:split]), tuple(tokens[split:]))
    raise ValueError(f"no complete subcircuit {name}")


def stage(dummy, suffix, ports):
    """The dummy's devices of one stage, renamed as in the divider that they copy."""
    def node(name):
        if name in RAILS:
            return name
        if name in ports:
            return ports[name]
        if not name.endswith(suffix):
            raise ValueError(f"node {name} belongs to no stage")
        return name.removesuffix(suffix)
    return {name.removesuffix(suffix): (tuple(node(item) for item in nodes), rest)
            for name, (nodes, rest) in dummy.items() if name.endswith(suffix)}


def differences(copy, original):
    names = sorted(set(copy) | set(original))
    return [name for name in names if copy.get(name) != original.get(name)]


def dummy_devices(text=None):
    return subcircuit(text if text is not None else (SPICE / "div_dummy.spice").read_text(), "div_dummy")


def divider(name):
    return subcircuit((SPICE / f"{name}.spice").read_text(), name)


def test_first_stage_is_cml_div2():
    assert differences(stage(dummy_devices(), *FIRST), divider("cml_div2")) == []


def test_second_stage_is_cml_div2_slow():
    assert differences(stage(dummy_devices(), *SECOND), divider("cml_div2_slow")) == []


def test_dummy_holds_the_two_stages_only():
    dummy = dummy_devices()
    assert len(dummy) == len(divider("cml_div2")) + len(divider("cml_div2_slow"))


def test_ports_follow_the_divider_chain():
    dummy = dummy_devices()
    assert dummy["xccp_first"][0] == ("inp", "ckgp_first")
    assert dummy["xccp_second"][0] == ("outp_first", "ckgp_second")


@pytest.mark.parametrize("old, new", [
    ("xmtailm_first mtail_first ref_first vss vss sky130_fd_pr__nfet_01v8 w=40",
     "xmtailm_first mtail_first ref_first vss vss sky130_fd_pr__nfet_01v8 w=20"),
    ("xccp_second outp_first ckgp_second", "xccp_second outn_first ckgp_second"),
    ("xccp_first inp ckgp_first", "xccp_first inn ckgp_first"),
])
def test_a_changed_copy_is_caught(old, new):
    text = (SPICE / "div_dummy.spice").read_text()
    assert old in text
    dummy = dummy_devices(text.replace(old, new))
    found = (differences(stage(dummy, *FIRST), divider("cml_div2"))
             + differences(stage(dummy, *SECOND), divider("cml_div2_slow")))
    assert len(found) == 1


def test_a_missing_device_is_caught():
    text = (SPICE / "div_dummy.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xloadmp_second "))
    dummy = dummy_devices(text.replace(line + "\n", ""))
    assert differences(stage(dummy, *SECOND), divider("cml_div2_slow")) == ["xloadmp"]


def test_a_stray_node_fails():
    text = (SPICE / "div_dummy.spice").read_text().replace("xcib_first ib_first vss", "xcib_first ib_first stray")
    with pytest.raises(ValueError, match="stray"):
        stage(dummy_devices(text), *FIRST)


def test_a_garbled_line_fails():
    with pytest.raises(ValueError, match="no kit model"):
        subcircuit(".subckt div_dummy vdd vss\nxbroken a b w=1\n.ends div_dummy\n", "div_dummy")


def test_an_unfinished_subcircuit_fails():
    with pytest.raises(ValueError, match="no complete subcircuit"):
        subcircuit(".subckt div_dummy vdd vss\ncw a vss 1f\n", "div_dummy")
