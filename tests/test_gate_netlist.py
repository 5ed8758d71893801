import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gate_netlist  # noqa: E402

CASES = Path(__file__).parent / "cases"


def load(name):
    return json.loads((CASES / name).read_text())


def test_and_gate_feeds_a_reset_flop():
    text = gate_netlist.convert(load("gate_and_flop.json"), "pair", 1.0)
    lines = text.splitlines()
    assert ".subckt pair clk rst_n a0 a1 q echo params: flop_start=0" in lines
    assert "a0g [a0 a1] n7 logic_and" in lines
    # active-low reset reaches the active-high reset port through an inverter
    assert "a0i rst_n nasync0 logic_inverter" in lines
    assert "a0f n7 clk null nasync0 q nq0 logic_dff" in lines


def test_output_on_an_input_net_gets_a_buffer():
    text = gate_netlist.convert(load("gate_and_flop.json"), "pair", 1.0)
    assert "aechob a0 echo logic_buffer" in text.splitlines()


def test_delay_reaches_the_models():
    text = gate_netlist.convert(load("gate_and_flop.json"), "pair", 2.5)
    assert ".model logic_and d_and(rise_delay=2.5e-9 fall_delay=2.5e-9)" in text


def test_flop_start_state_is_a_parameter():
    # A power-up bench sets every flip-flop to 1 through flop_start.
    text = gate_netlist.convert(load("gate_and_flop.json"), "pair", 1.0)
    model = next(line for line in text.splitlines() if line.startswith(".model logic_dff"))
    assert model.endswith(" ic={flop_start})")


def test_preset_flop_uses_the_set_port():
    netlist = load("gate_and_flop.json")
    netlist["modules"]["pair"]["cells"]["flop0"]["type"] = "$_DFF_PN1_"
    text = gate_netlist.convert(netlist, "pair", 1.0)
    assert "a0f n7 clk nasync0 null q nq0 logic_dff" in text.splitlines()


def test_unknown_cell_fails():
    netlist = load("gate_and_flop.json")
    netlist["modules"]["pair"]["cells"]["and0"]["type"] = "$_MUX_"
    with pytest.raises(gate_netlist.NetlistError):
        gate_netlist.convert(netlist, "pair", 1.0)


def test_missing_module_fails():
    with pytest.raises(gate_netlist.NetlistError):
        gate_netlist.convert(load("gate_and_flop.json"), "absent_top", 1.0)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pair": ')
    with pytest.raises(SystemExit):
        gate_netlist.main([str(garbled), str(tmp_path / "out.spice"), "--top", "pair"])
    assert not (tmp_path / "out.spice").exists()
