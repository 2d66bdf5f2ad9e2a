import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "generator"))
sys.path.insert(0, str(ROOT / "tables"))

import delay  # noqa: E402
import drivers  # noqa: E402
import top  # noqa: E402

GENERATED = ["wl_driver", "precharge_driver", "write_driver", "sae_driver"]
PEAK = re.compile(r"peak (\d+\.\d+) mA ff_hot, ng=(\d+) of")


# KNOWN ANSWERS

def test_finger_plan_by_hand():
    # 4.8 um needs 3 fingers of 1.6 um (4 contacts each, 2 drain strips): 2.4 mA of contacts
    plan = drivers.finger_plan(4.8, 1.0)
    assert plan["fingers"] == 3
    assert plan["contacts"] == 4
    assert plan["drain_contacts"] == 8
    assert plan["via1"] == 3
    assert plan["metal1_um"] == pytest.approx(1.0)

    # 4.0 um in 2 fingers has 6 drain contacts (1.8 mA), so 2 mA takes a third finger
    plan = drivers.finger_plan(4.0, 2.0)
    assert plan["fingers"] == 3
    assert plan["drain_contacts"] == 8
    assert plan["via1"] == 5
    assert plan["metal1_um"] == pytest.approx(2.0)

    narrow = drivers.finger_plan(0.6, 0.2)
    assert (narrow["fingers"], narrow["contacts"], narrow["via1"]) == (1, 1, 1)
    assert narrow["metal1_um"] == pytest.approx(0.16)
    assert drivers.finger_plan(0.6, 0.31) is None


def test_contacts_and_metal_by_hand():
    assert drivers.contacts_per_finger(0.30) == 1
    assert drivers.contacts_per_finger(1.00) == 3
    assert drivers.contacts_per_finger(2.00) == 6
    assert drivers.metal1_width_um(0.36) == pytest.approx(0.16)
    assert drivers.metal1_width_um(0.37) == pytest.approx(0.37)
    assert drivers.metal1_width_um(1.234) == pytest.approx(1.24)


def test_fixed_inverter_on_fixed_capacitor(tmp_path):
    # the current over a 10-90% edge averages 0.8 C V / t, and the peak sits somewhat above it
    devices = drivers.inverter("1", "mid", "in", 0.5) + drivers.inverter("2", "wl", "mid", 2.0)
    load = drivers.Load(100.0, 0.0, "fixed")
    deck, names, _ = drivers.bench("wl_driver", devices, load, "ss_cold", ROOT / "circuits")
    values = delay.run_ngspice(deck, names, tmp_path, "fixed")
    vdd = drivers.CORNERS["ss_cold"][2]
    for device, edge in (("xmn2", "fall_wl"), ("xmp2", "rise_wl")):
        average_ma = 0.8 * 100e-15 * vdd / values[edge] * 1e3
        peak = drivers.peak_ma(values[f"imax_{device}"], values[f"imin_{device}"])
        assert 1.0 < peak / average_ma < 1.6, device


def test_rc_edge_through_ngspice(tmp_path):
    deck = """* rc edge
v1 a 0 pwl(0 0 1p 1 2n 1)
r1 a b 1k
c1 b 0 100f
.meas tran rise trig v(b) val=0.1 rise=1 targ v(b) val=0.9 rise=1
.tran 1p 2n
.end
"""
    values = delay.run_ngspice(deck, ["rise"], tmp_path, "rc")
    assert values["rise"] == pytest.approx(2.197e-10, rel=0.02)


def test_worst_picks_in_both_orders():
    assert drivers.peak_ma(1e-3, -2e-3) == pytest.approx(2.0)
    assert drivers.peak_ma(2e-3, -1e-3) == pytest.approx(2.0)
    assert drivers.slowest_ps({"a": 1e-10, "b": 2e-10}, ["a", "b"]) == pytest.approx(200)
    assert drivers.slowest_ps({"a": 2e-10, "b": 1e-10}, ["a", "b"]) == pytest.approx(200)


def test_widths_counted_through_hierarchy():
    subckts = drivers.load_netlists([CASES / "drivers_column.sp"])
    gates = drivers.widths_on_net(subckts, "strip", "wl3", "gate")
    assert gates["nmos"] == pytest.approx(0.60) and gates["pmos"] == 0
    gates = drivers.widths_on_net(subckts, "strip", "pre_n", "gate")
    assert gates["pmos"] == pytest.approx(2.5) and gates["nmos"] == 0
    drains = drivers.widths_on_net(subckts, "strip", "bl", "drain")
    assert drains["nmos"] == pytest.approx(0.30)
    assert drains["pmos"] == pytest.approx(1.5)


def test_sae_load_from_netlists():
    # per slice 2.5 um of NMOS at 2 fF/um and 2 um of PMOS at 1 fF/um on sae, eight slices and the clock pin
    caps = {"nmos": (2.0, 1.0), "pmos": (1.0, 0.5)}
    load = drivers.find_load("sae_driver", CASES / "drivers_sae", caps, pytest.fail)
    assert load.gate_ff == pytest.approx(8 * 7.0 + drivers.CLOCK_PIN_FF)
    assert load.wire_ff == pytest.approx(20.0)
    assert load.wire_ff == pytest.approx(top.WIRES["sae"] * drivers.WIRE_FF_PER_UM)
    assert "dout_latch.sp" in load.source

    swapped = {"nmos": (1.0, 0.5), "pmos": (2.0, 1.0)}
    load = drivers.find_load("sae_driver", CASES / "drivers_sae", swapped, pytest.fail)
    assert load.gate_ff == pytest.approx(8 * 6.5 + drivers.CLOCK_PIN_FF)


def test_sae_driver_ports_and_output():
    devices = drivers.topology("sae_driver", 4.0)
    outputs = {device.name: device.drain for device in devices}
    assert outputs == {"xmn1": "mid", "xmp1": "mid", "xmn2": "sae", "xmp2": "sae"}
    assert devices[2].gate == "mid" and devices[0].gate == "in"
    assert drivers.PORTS["sae_driver"] == "in sae vdd vss"


# GENERATED DRIVERS

def generated_devices(name):
    text = (ROOT / "generator" / f"{name}.sp").read_text()
    assert text.startswith("* generated by generator/drivers.py; do not edit\n")
    block = drivers.parse_netlist(text)[name]
    stated, devices = {}, []
    for line in text.splitlines():
        if not line.startswith("x"):
            continue
        match = PEAK.search(line)
        assert match, line
        device = line.split()[0]
        stated[device] = (float(match.group(1)), int(match.group(2)))
    for device, nodes, cell, assigned in block.instances:
        drain, gate, source, _ = nodes
        devices.append(drivers.Device(device, drivers.KIT_DEVICES[cell], drain, gate, source,
                                      drivers._to_um(assigned["w"], {}), int(assigned["ng"])))
    return devices, stated


@pytest.mark.parametrize("name", GENERATED)
def test_stated_peak_covers_ff_hot(name, tmp_path):
    devices, stated = generated_devices(name)
    caps = drivers.read_caps(ROOT / "tables" / "delay_caps.csv")
    load = drivers.find_load(name, ROOT / "circuits", caps, lambda message: None)
    _, peaks, _ = drivers.simulate(name, devices, load, "ff_hot", ROOT / "circuits", tmp_path, name)
    for device in devices:
        peak, fingers = stated[device.name]
        assert peaks[device.name] > 0.01, device.name
        assert peak >= peaks[device.name], device.name
        assert peak <= peaks[device.name] + 0.011, device.name
        assert device.fingers == fingers
        assert drivers.finger_plan(device.width, peak)["fingers"] == fingers


# BAD INPUT

def test_missing_subckt_raises():
    subckts = drivers.load_netlists([CASES / "drivers_no_column.sp"])
    with pytest.raises(ValueError, match="column"):
        drivers.widths_on_net(subckts, "column", "pre_n", "gate")
    with pytest.raises(ValueError, match="not a port"):
        drivers.widths_on_net(subckts, "bitcell", "wl3", "gate")


def test_sae_load_falls_back_without_latch():
    messages = []
    caps = {"nmos": (2.0, 1.0), "pmos": (1.0, 0.5)}
    load = drivers.find_load("sae_driver", CASES / "drivers_sae_partial", caps, messages.append)
    assert load.total_ff == pytest.approx(drivers.ESTIMATE_FF["sae_driver"])
    assert load.source == "first estimate"
    assert any("dout_latch.sp" in message for message in messages)


def test_sae_load_garbled_raises():
    caps = {"nmos": (2.0, 1.0), "pmos": (1.0, 0.5)}
    with pytest.raises(ValueError, match="no width"):
        drivers.find_load("sae_driver", CASES / "drivers_sae_garbled", caps, pytest.fail)


def test_garbled_netlists_raise():
    subckts = drivers.load_netlists([CASES / "drivers_garbled.sp"])
    with pytest.raises(ValueError, match="no width"):
        drivers.widths_on_net(subckts, "column", "pre_n", "gate")
    with pytest.raises(ValueError, match="no .ends"):
        drivers.load_netlists([CASES / "drivers_unclosed.sp"])
    with pytest.raises(ValueError, match="cannot read width"):
        drivers._to_um("0.3x", {})


def test_bad_currents_raise():
    with pytest.raises(ValueError):
        drivers.finger_plan(1.0, -0.1)
    with pytest.raises(ValueError):
        drivers.finger_plan(0.0, 0.1)
    with pytest.raises(ValueError):
        drivers.finger_plan(1.0, float("nan"))


def test_failed_measurement_raises(tmp_path):
    deck = """* never crosses
v1 a 0 0.5
r1 a 0 1k
.meas tran cross when v(a)=0.9
.tran 1p 10p
.end
"""
    with pytest.raises(delay.SimulationError):
        delay.run_ngspice(deck, ["cross"], tmp_path, "fails")


def test_commands_fail_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "generator" / "drivers.py"), str(tmp_path),
                             "--tables", str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.glob("*.sp"))
    result = subprocess.run([sys.executable, str(ROOT / "tables" / "delay.py")], capture_output=True, text=True)
    assert result.returncode != 0
