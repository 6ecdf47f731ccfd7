# ----------------------------------------------------------------------------
# test_synth_cells.py : Liberty cell models and input pin loads
# ----------------------------------------------------------------------------

import itertools
import pathlib
import re
import subprocess
import sys

import pytest

SYNTH = pathlib.Path(__file__).resolve().parents[1] / "synth"
sys.path.insert(0, str(SYNTH))

import cell_models  # noqa: E402
import pin_loads  # noqa: E402
from liberty import LibertyError, literal, read_cells, verilog_expression  # noqa: E402
from netlist import NetlistError, read_module  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "synth"
LIBRARY = CASES / "cells.lib"
GATES = CASES / "gates.v"


def evaluate(expression, values):
    text = expression.replace("1'b0", "0").replace("1'b1", "1")
    return eval(text, {}, dict(values)) & 1


# ---------------------------------------------------------------- Liberty

def test_pins_and_flop_are_read():
    cells = read_cells(LIBRARY, ["t_aoi", "t_dff", "t_tie"])
    assert cells["t_aoi"].pins["A2"].capacitance == pytest.approx(0.004)
    assert cells["t_aoi"].pins["Y"].direction == "output"
    flop = cells["t_dff"].flop
    assert (flop.clocked_on, flop.next_state, flop.clear, flop.preset) == ("CLK", "D", "!RESET_B", None)
    assert cells["t_tie"].pins["L_HI"].function == "1"


def test_functions_keep_their_truth_tables():
    cases = {
        "!((A1*A2)+B1)": lambda a1, a2, b1: 1 - ((a1 & a2) | b1),
        "(!S*A0)+(S*A1)": lambda s, a0, a1: a1 if s else a0,
        "!(A+!B_N)": lambda a, b_n: 1 - (a | (1 - b_n)),
        "(A B')^(C+!D)": lambda a, b, c, d: (a & (1 - b)) ^ (c | (1 - d)),
    }
    for function, reference in cases.items():
        names = re.findall(r"[A-Za-z_]\w*", function)
        names = list(dict.fromkeys(names))
        expression = verilog_expression(function, names)
        for bits in itertools.product((0, 1), repeat=len(names)):
            assert evaluate(expression, zip(names, bits)) == reference(*bits), (function, bits)


def test_constants_and_literals():
    assert verilog_expression("1", []) == "1'b1"
    assert verilog_expression("0", []) == "1'b0"
    assert literal("!RESET_B", ["RESET_B"]) == ("RESET_B", 0)
    assert literal("SET", ["SET"]) == ("SET", 1)
    assert literal("CLK'", ["CLK"]) == ("CLK", 0)


@pytest.mark.parametrize("function", ["!(A*B", "A*", "A+C", "A B)", "A $ B", ""])
def test_garbled_function_fails(function):
    with pytest.raises(LibertyError):
        verilog_expression(function, ["A", "B"])


def test_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="not in the library"):
        read_cells(LIBRARY, ["t_nand"])
    with pytest.raises(LibertyError, match="cannot read"):
        read_cells(tmp_path / "none.lib", ["t_inv"])


def test_input_without_capacitance_fails(tmp_path):
    text = LIBRARY.read_text().replace("capacitance : 0.004;", "")
    garbled = tmp_path / "cells.lib"
    garbled.write_text(text)
    with pytest.raises(LibertyError, match="t_aoi/A2 has no capacitance"):
        read_cells(garbled, ["t_aoi"])


def test_unclosed_cell_fails(tmp_path):
    text = LIBRARY.read_text()
    garbled = tmp_path / "cells.lib"
    garbled.write_text(text[:text.index("ff (IQ,IQN)")])
    with pytest.raises(LibertyError):
        read_cells(garbled, ["t_dff"])


# ---------------------------------------------------------------- netlist

def test_netlist_is_read():
    module = read_module(GATES)
    assert module.name == "blk"
    assert module.inputs == ["clk", "rst_n", "a", "b[1]", "b[0]"]
    assert module.outputs == ["y"]
    assert [instance.cell for instance in module.instances] == ["t_inv", "t_aoi", "t_dff", "t_dff", "t_aoi"]
    assert module.instances[1].pins == {"A1": "a", "A2": "b[0]", "B1": "b[1]", "Y": "n1"}


@pytest.mark.parametrize("old, new", [
    ("    .A(a),\n    .Y(n0)", "    .A(a),\n    .Y(n0"),
    ("  wire n2;\n", "  wire n2\n"),
    ("  wire n2;\n", "  assign n2 = a;\n"),
    ("endmodule", ""),
    (".A1(a),", ".A1(a), .A1(b[0]),"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = GATES.read_text()
    assert old in text
    garbled = tmp_path / "gates.v"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(NetlistError):
        read_module(garbled)


# ------------------------------------------------------------------ loads

def test_pin_loads_known_answer():
    module = read_module(GATES)
    loads = pin_loads.port_loads(module, read_cells(LIBRARY, ["t_inv", "t_aoi", "t_dff"]))
    assert list(loads) == ["clk", "rst_n", "a", "b[1]", "b[0]"]
    assert loads["clk"] == (2, pytest.approx(0.020))
    assert loads["rst_n"] == (2, pytest.approx(0.040))
    assert loads["a"] == (3, pytest.approx(0.010))
    assert loads["b[1]"] == (1, pytest.approx(0.005))
    assert loads["b[0]"] == (1, pytest.approx(0.004))


def test_pin_loads_spice(tmp_path):
    out = tmp_path / "loads.sp"
    assert pin_loads.main(["--liberty", str(LIBRARY), "--netlist", str(GATES), "--out", str(out)]) == 0
    text = out.read_text()
    assert ".subckt blk_loads clk rst_n a b[1] b[0] VSS" in text
    values = dict(re.findall(r"^C\S+\s+(\S+)\s+VSS\s+([0-9.]+)f$", text, re.MULTILINE))
    assert values == {"clk": "20.000", "rst_n": "40.000", "a": "10.000", "b[1]": "5.000", "b[0]": "4.000"}


def test_unloaded_input_fails(tmp_path):
    text = GATES.read_text().replace(".B1(b[1])", ".B1(a)")
    garbled = tmp_path / "gates.v"
    garbled.write_text(text)
    out = tmp_path / "loads.sp"
    assert pin_loads.main(["--liberty", str(LIBRARY), "--netlist", str(garbled), "--out", str(out)]) == 1
    assert not out.exists()


def test_unknown_pin_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "gates.v"
    garbled.write_text(GATES.read_text().replace(".D(n1)", ".DATA(n1)"))
    out = tmp_path / "loads.sp"
    assert pin_loads.main(["--liberty", str(LIBRARY), "--netlist", str(garbled), "--out", str(out)]) == 1
    assert pin_loads.main(["--liberty", str(tmp_path / "none.lib"), "--netlist", str(GATES),
                           "--out", str(out)]) == 1
    assert not out.exists()


# ----------------------------------------------------------------- models

def test_models_simulate_as_their_functions(tmp_path):
    """The generated flop takes D on the rising edge only and clears while
    RESET_B is low; the AOI follows its truth table."""
    models = tmp_path / "cells.v"
    assert cell_models.main(["--liberty", str(LIBRARY), "--netlist", str(GATES), "--out", str(models)]) == 0
    bench = tmp_path / "bench.v"
    bench.write_text("""
module bench;
    reg clk = 0, d = 0, reset_b = 0, a1, a2, b1;
    wire q, y;
    integer errors = 0, n;
    t_dff flop (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));
    t_aoi gate (.A1(a1), .A2(a2), .B1(b1), .Y(y));
    initial begin
        #1 if (q !== 0) errors = errors + 1;
        reset_b = 1; d = 1;
        #1 clk = 1;
        #1 if (q !== 1) errors = errors + 1;
        d = 0;
        #1 clk = 0;
        #1 if (q !== 1) errors = errors + 1;
        reset_b = 0;
        #1 if (q !== 0) errors = errors + 1;
        for (n = 0; n < 8; n = n + 1) begin
            {a1, a2, b1} = n;
            #1 if (y !== !((a1 & a2) | b1)) errors = errors + 1;
        end
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
""")
    vvp = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(vvp), str(bench), str(models)], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    assert "errors = 0" in result.stdout


def test_models_of_used_cells_only(tmp_path):
    models = tmp_path / "cells.v"
    assert cell_models.main(["--liberty", str(LIBRARY), "--netlist", str(GATES), "--out", str(models)]) == 0
    assert re.findall(r"^module (\w+)", models.read_text(), re.MULTILINE) == ["t_aoi", "t_dff", "t_inv"]


def test_model_of_missing_cell_fails(tmp_path):
    garbled = tmp_path / "gates.v"
    garbled.write_text(GATES.read_text().replace("t_inv n3", "t_buf n3"))
    models = tmp_path / "cells.v"
    assert cell_models.main(["--liberty", str(LIBRARY), "--netlist", str(garbled), "--out", str(models)]) == 1
    assert not models.exists()
