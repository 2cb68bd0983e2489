# ==============================================================================
# test_decoder_netlist.py  trim decoder netlist generator and gate simulation
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
GENERATOR = "python/nq/decoder_netlist.py"
CASES = Path("tests/cases/decoder")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

SUBCKT_LINE = (".subckt nq_trim_decode code0 code1 code2 code3 code4 "
               "th0 th1 th2 th3 th4 th5 th6 b0 b1 vdd vss")
OUTPUTS = [f"th{index}" for index in range(7)] + ["b0", "b1"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def generate(netlist, output):
    return subprocess.run(
        [sys.executable, GENERATOR, str(netlist), str(output), "--kit-spice", str(KIT_SPICE)],
        cwd=REPO, capture_output=True, text=True, timeout=60)


def kit_pin_order(cell):
    with open(KIT_SPICE) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", cell]:
                return fields[2:]
    raise AssertionError(f"{cell} not found in the kit cell file")


def expected_outputs(code):
    therm = [int((code >> 2) > index) for index in range(7)]
    return therm + [code & 1, (code >> 1) & 1]


def hand_design():
    return json.loads((REPO / CASES / "hand_netlist.json").read_text())


# ------------------------------------------------------------------------------
# generator on a hand-written netlist
# ------------------------------------------------------------------------------

def test_hand_netlist_matches_expected_text(tmp_path):
    output = tmp_path / "nq_trim_decode.spice"
    result = generate(CASES / "hand_netlist.json", output)
    assert result.returncode == 0, result.stderr

    text = output.read_text()
    assert text == (REPO / CASES / "hand_netlist.spice").read_text()
    assert SUBCKT_LINE in text.splitlines()
    assert "Do not edit" in "".join(text.splitlines()[:6])


def test_hand_netlist_pins_follow_kit_order(tmp_path):
    output = tmp_path / "nq_trim_decode.spice"
    assert generate(CASES / "hand_netlist.json", output).returncode == 0
    instances = [line.split() for line in output.read_text().splitlines()
                 if line.startswith("x")]
    assert len(instances) == 10

    design = hand_design()["modules"]["nq_trim_decode"]
    cells = list(design["cells"].values())
    for fields, cell in zip(instances, cells):
        kind = fields[-1]
        assert kind == cell["type"]
        pins = kit_pin_order(kind)
        nodes = fields[1:-1]
        assert len(nodes) == len(pins)
        for pin, node in zip(pins, nodes):
            if pin in SUPPLIES:
                assert node == SUPPLIES[pin]
            else:
                assert node not in ("vdd", "vss")


def test_kit_cell_definitions_are_not_copied(tmp_path):
    output = tmp_path / "nq_trim_decode.spice"
    assert generate(CASES / "hand_netlist.json", output).returncode == 0
    subckts = [line for line in output.read_text().splitlines()
               if line.lower().startswith(".subckt")]
    assert subckts == [SUBCKT_LINE]


# ------------------------------------------------------------------------------
# generator failures
# ------------------------------------------------------------------------------

def cell_driving(design, bit):
    for name, cell in design["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output" and bits == [bit]:
                return name
    raise AssertionError(f"no cell drives bit {bit}")


def break_cell_type(design):
    design["cells"]["u_b0"]["type"] = "nokit__buf_2"


def break_pin_name(design):
    cell = design["cells"]["u_b0"]
    cell["connections"]["Z"] = cell["connections"].pop("A")
    cell["port_directions"]["Z"] = cell["port_directions"].pop("A")


def drop_output_driver(design):
    del design["cells"][cell_driving(design, design["ports"]["therm"]["bits"][3])]


def wire_output_to_input(design):
    del design["cells"]["u_b0"]
    design["ports"]["bin"]["bits"][0] = design["ports"]["code"]["bits"][0]


def leave_input_unused(design):
    design["cells"]["u_b0"]["connections"]["A"] = [design["ports"]["code"]["bits"][1]]


def tie_pin_to_constant(design):
    design["cells"]["u_th5"]["connections"]["B"] = ["1"]


def leave_pin_open(design):
    del design["cells"]["u_th6"]["connections"]["C"]


@pytest.mark.parametrize("damage, message", [
    (break_cell_type, "not a kit cell"),
    (break_pin_name, "unknown pin Z"),
    (drop_output_driver, "output th3 is not driven"),
    (wire_output_to_input, "shorts to code0"),
    (leave_input_unused, "input code0 is not used"),
    (tie_pin_to_constant, "tied to constant"),
    (leave_pin_open, "leaves pin C open"),
])
def test_damaged_netlist_fails(tmp_path, damage, message):
    design = hand_design()
    damage(design["modules"]["nq_trim_decode"])
    netlist = tmp_path / "damaged.json"
    netlist.write_text(json.dumps(design))
    output = tmp_path / "nq_trim_decode.spice"

    result = generate(netlist, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("netlist, message", [
    (CASES / "garbled.json", "not valid JSON"),
    (CASES / "missing.json", "cannot read netlist"),
])
def test_unreadable_netlist_fails(tmp_path, netlist, message):
    output = tmp_path / "nq_trim_decode.spice"
    result = generate(netlist, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_kit_file_fails(tmp_path):
    output = tmp_path / "nq_trim_decode.spice"
    result = subprocess.run(
        [sys.executable, GENERATOR, str(CASES / "hand_netlist.json"), str(output),
         "--kit-spice", str(tmp_path / "nokit.spice")],
        cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cannot read kit cell file" in result.stderr
    assert not output.exists()


# ------------------------------------------------------------------------------
# synthesis, generation and gate simulation
# ------------------------------------------------------------------------------

HOLD = 10e-9
EDGE = 0.2e-9
VDD = 1.8


def code_source(bit):
    points = [(0.0, 0.0)]
    level = 0
    for code in range(1, 32):
        new_level = (code >> bit) & 1
        if new_level != level:
            start = code * HOLD
            points += [(start, VDD * level), (start + EDGE, VDD * new_level)]
            level = new_level
    values = " ".join(f"{time * 1e9:.3f}n {volts:.1f}" for time, volts in points)
    return f"vcode{bit}  code{bit}  vss  pwl({values})"


def deck(subcircuit, waveforms):
    pins = [f"code{bit}" for bit in range(5)] + OUTPUTS + ["vdd", "vss"]
    lines = [
        "nq_trim_decode gate simulation, all 32 codes at tt",
        f".lib {KIT_MODELS} tt",
        f".include {KIT_SPICE}",
        f".include {subcircuit}",
        "",
        f"vdd  vdd  0  {VDD}",
        "vss  vss  0  0",
        *[code_source(bit) for bit in range(5)],
        "",
        f"xdut  {' '.join(pins)}  nq_trim_decode",
        *[f"cload_{name}  {name}  vss  50f" for name in OUTPUTS],
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.1n {32 * HOLD * 1e9:.0f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {waveforms} {' '.join(f'v({name})' for name in OUTPUTS)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(command, cwd, log, timeout, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=timeout, env=env)
    assert result.returncode == 0, f"{command[0]} failed, see {log}"


def test_synthesised_decoder_in_ngspice(tmp_path):
    for tool in ("yosys", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    for path in (KIT_SPICE, KIT_MODELS):
        if not path.is_file():
            pytest.fail(f"kit file {path} is missing")

    # synthesis and generation
    # abc can hang with a long TMPDIR, so the synthesis runs with TMPDIR=/tmp.
    build = tmp_path / "decoder"
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(PDK_ROOT))
    run(["yosys", "-q", "-p", f"tcl rtl/synth.tcl {build}"],
        REPO, tmp_path / "synth.log", 300, environment)
    subcircuit = build / "nq_trim_decode.spice"
    run([sys.executable, GENERATOR, str(build / "nq_trim_decode.json"), str(subcircuit),
         "--kit-spice", str(KIT_SPICE)], REPO, tmp_path / "generate.log", 60)

    text = subcircuit.read_text()
    assert SUBCKT_LINE in text.splitlines()
    assert "conb" not in text

    # transient over all codes
    waveforms = tmp_path / "outputs.txt"
    (tmp_path / "tb.spice").write_text(deck(subcircuit, waveforms))
    run(["ngspice", "-b", "tb.spice"], tmp_path, tmp_path / "ngspice.log", 300)

    with open(waveforms) as handle:
        header = handle.readline().split()
    assert header == ["time"] + [f"v({name})" for name in OUTPUTS]
    data = np.loadtxt(waveforms, skiprows=1)
    assert data[-1, 0] >= 32 * HOLD * 0.999

    # levels near the end of each code
    failures = []
    for code in range(32):
        sample = (code + 0.9) * HOLD
        levels = []
        for column, name in enumerate(OUTPUTS, start=1):
            volts = np.interp(sample, data[:, 0], data[:, column])
            expected = expected_outputs(code)[column - 1]
            if (expected and volts <= 0.9 * VDD) or (not expected and volts >= 0.1 * VDD):
                failures.append(f"code {code}: {name} = {volts:.3f} V, expected {expected}")
            levels.append(int(volts > VDD / 2))
        units = 4 * sum(levels[:7]) + 2 * levels[8] + levels[7]
        if units != code:
            failures.append(f"code {code}: {units} units on")
    assert not failures, "\n".join(failures)
