# ---------------------------------------------------------------------------------------------------------------
# test_verilog.py                       Verilog models from Liberty
# ---------------------------------------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from woks import logic, verilog
from woks.characterize import constraints, grid, liberty
from woks.characterize.grid import Curve, Table
from woks.characterize.jobs import Corner
from woks.characterize.liberty import ArcView, CellView, ConstraintView, PinView

INV = logic.load()["INV_1"]
TT  = Corner("tt", "tt", 3.3, 25)

# Entries are offset + row/10 + column/100, so at SPECIFY_POINT (3, 3) cell_rise is 1.33 ns and cell_fall 2.33 ns.
RISE_NS, FALL_NS = 1.33, 2.33

TESTBENCH = """\
`timescale 1ns / 1ps

module bench;
    reg  A = 1'b0;
    wire Y;
    real moment;

    INV_1 dut (.A(A), .Y(Y));

    initial begin
        #20 A = 1'b1;
        moment = $realtime;
        @(Y) $display("FALL %0.3f", $realtime - moment);
        #20 A = 1'b0;
        moment = $realtime;
        @(Y) $display("RISE %0.3f", $realtime - moment);
        $finish;
    end
endmodule
"""


# ---- helpers ---------------------------------------------------------------------------------------------------

def table(offset):
    slews, loads = grid.indices(1)
    return Table(slews, loads, tuple(tuple(round(offset + row / 10 + column / 100, 6) for column in range(len(loads)))
                                     for row in range(len(slews))))


def inverter_view(name="INV_1", arcs=True):
    arc = ArcView("A", "negative_unate", cell_rise=table(1), cell_fall=table(2), rise_transition=table(3),
                  fall_transition=table(4), rise_power=table(5), fall_power=table(6))
    output = PinView("Y", "output", function="(!A)", max_capacitance=0.15, arcs=[arc] if arcs else [])
    pins = [PinView("A", "input", capacitance=0.005, max_transition=3.0), output]
    return CellView(name, 5.8608, logic.SUPPLIES, leakage=[("!A", 1.5), ("A", 2.5)], pins=pins)


THREE = (0.01, 0.2, 1.2)


def constraint(offset):
    """A constraint table whose entry at 0.2 ns on both pins is offset + 0.11 ns."""
    return Table(THREE, THREE, tuple(tuple(round(offset + row / 10 + column / 100, 6) for column in range(3))
                                     for row in range(3)))


def width(offset):
    return Curve(THREE, (offset, offset + 0.1, offset + 0.2))


def checked(view, clock, edge, low=None):
    """A sequential cell's view with setup, hold and pulse widths on its data and clock pins."""
    pins = {pin.name: pin for pin in view.pins}
    pins["D"].constraints = [ConstraintView(clock, f"setup_{edge}", constraint(0.5), constraint(0.6)),
                             ConstraintView(clock, f"hold_{edge}", constraint(-0.3), constraint(-0.4))]
    pins[clock].constraints = [ConstraintView(clock, "min_pulse_width", width(0.25), low)]
    return view


def write_liberty(path, view):
    slews, loads = grid.indices(1)
    path.write_text(liberty.write("woks__tt_025C_3v30", TT, [view], slews, loads, "test library",
                                  (THREE, THREE)))
    return path


def iverilog(folder, *sources, options=()):
    """Compile with Icarus Verilog; a missing iverilog raises, so the test fails."""
    result = subprocess.run(["iverilog", *options, "-o", str(folder / "model.vvp"), *map(str, sources)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return folder / "model.vvp"


# ---- module text -----------------------------------------------------------------------------------------------

def test_specify_line_holds_cell_rise_then_cell_fall(tmp_path):
    library = liberty.read(write_liberty(tmp_path / "tt.lib", inverter_view()).read_text())
    arcs = verilog.delays(library, INV)
    assert arcs == [("A", "Y", pytest.approx(RISE_NS), pytest.approx(FALL_NS))]

    text = verilog.module(INV, arcs, "tt.lib")
    assert "        (A => Y) = (1.330, 2.330);" in text.splitlines()
    assert "    assign Y = ~A;" in text.splitlines()
    assert text.splitlines()[1].startswith("// INV_1.v")


@pytest.mark.parametrize("name, arcs, message", [("INV_2", True, "0 cells INV_1"),
                                                 ("INV_1", False, "0 timing groups from A")],
                         ids=["cell_missing", "timing_missing"])
def test_liberty_without_the_arc_fails(tmp_path, capsys, name, arcs, message):
    lib = write_liberty(tmp_path / "tt.lib", inverter_view(name, arcs))
    assert verilog.main(["INV_1", "--lib", str(lib), "--out", str(tmp_path / "verilog")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "verilog" / "INV_1.v").exists()


def test_missing_liberty_fails(tmp_path, capsys):
    assert verilog.main(["INV_1", "--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# ---- compiled model --------------------------------------------------------------------------------------------

@pytest.mark.parametrize("options", [(), ("-DUSE_POWER_PINS",)], ids=["signal_pins", "power_pins"])
def test_generated_model_compiles(tmp_path, options):
    lib = write_liberty(tmp_path / "tt.lib", inverter_view())
    assert verilog.main(["INV_1", "--lib", str(lib), "--out", str(tmp_path)]) == 0
    assert iverilog(tmp_path, tmp_path / "INV_1.v", options=options).is_file()


def test_simulated_delays_follow_the_output_edge(tmp_path):
    lib = write_liberty(tmp_path / "tt.lib", inverter_view())
    assert verilog.main(["INV_1", "--lib", str(lib), "--out", str(tmp_path)]) == 0
    (tmp_path / "bench.v").write_text(TESTBENCH)
    model = iverilog(tmp_path, tmp_path / "bench.v", tmp_path / "INV_1.v", options=("-gspecify",))

    result = subprocess.run(["vvp", "-n", str(model)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(RISE|FALL) (\S+)$", result.stdout, re.MULTILINE))
    assert (float(found["RISE"]), float(found["FALL"])) == pytest.approx((RISE_NS, FALL_NS))


# ---- latch -----------------------------------------------------------------------------------------------------

DICE = logic.load()["DLXDICE_1"]

# D to Q at the specify point: 1.33 ns rising, 2.33 ns falling; GATE to Q: 3.33 ns rising, 4.33 ns falling.
LATCH_BENCH = """\
`timescale 1ns / 1ps

module bench;
    reg  D = 1'b0, GATE = 1'b1;
    wire Q;
    real moment;

    DLXDICE_1 dut (.D(D), .GATE(GATE), .Q(Q));

    task edge_after(input [8*8-1:0] name);
        begin
            moment = $realtime;
            @(Q) $display("%0s %0.3f %b", name, $realtime - moment, Q);
        end
    endtask

    initial begin
        #20 D = 1'b1;
        edge_after("D_RISE");
        #20 D = 1'b0;
        edge_after("D_FALL");
        #20 GATE = 1'b0;
        #20 D = 1'b1;
        #20 $display("HELD %b", Q);
        GATE = 1'b1;
        edge_after("G_RISE");
        #20 GATE = 1'b0;
        #20 D = 1'b0;
        #20 $display("HELD %b", Q);
        GATE = 1'b1;
        edge_after("G_FALL");
        $finish;
    end
endmodule
"""


def latch_view(opening_kind="rising_edge"):
    def arc(related, offset, sense, kind):
        return ArcView(related, sense, cell_rise=table(offset), cell_fall=table(offset + 1),
                       rise_transition=table(5), fall_transition=table(6), rise_power=table(7),
                       fall_power=table(8), kind=kind)

    output = PinView("Q", "output", function="IQ", max_capacitance=0.15,
                     arcs=[arc("D", 1, "positive_unate", "combinational"), arc("GATE", 3, "non_unate", opening_kind)])
    pins = [PinView("D", "input", capacitance=0.01, max_transition=3.0, clock="false"),
            PinView("GATE", "input", capacitance=0.004, max_transition=3.0, clock="true"), output]
    return checked(CellView("DLXDICE_1", 46.8864, logic.SUPPLIES, leakage=[("!D&!GATE&!Q", 1.0)], pins=pins,
                            latch=("IQ", "IQ_N", "D", "GATE")), "GATE", "falling")


def test_latch_model_holds_a_register_and_two_paths(tmp_path):
    library = liberty.read(write_liberty(tmp_path / "tt.lib", latch_view()).read_text())
    arcs = verilog.delays(library, DICE)
    assert arcs == [("D", "Q", pytest.approx(1.33), pytest.approx(2.33)),
                    ("GATE", "Q", pytest.approx(3.33), pytest.approx(4.33))]

    lines = verilog.module(DICE, arcs, "tt.lib").splitlines()
    assert lines[lines.index("    reg IQ;") + 2:lines.index("    reg IQ;") + 6] == [
        "    always @*", "        if (GATE)", "            IQ = D;", ""]
    assert "    assign Q = IQ;" in lines
    assert "        (D => Q) = (1.330, 2.330);" in lines
    assert "        (posedge GATE => (Q +: D)) = (3.330, 4.330);" in lines


@pytest.mark.parametrize("options", [("-g2012", "-gspecify"), ("-g2012", "-gspecify", "-DUSE_POWER_PINS")],
                         ids=["signal_pins", "power_pins"])
def test_latch_model_compiles_with_specify(tmp_path, options):
    lib = write_liberty(tmp_path / "tt.lib", latch_view())
    assert verilog.main(["DLXDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 0
    assert iverilog(tmp_path, tmp_path / "DLXDICE_1.v", options=options).is_file()


def test_latch_follows_while_open_and_holds_while_closed(tmp_path):
    lib = write_liberty(tmp_path / "tt.lib", latch_view())
    assert verilog.main(["DLXDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 0
    (tmp_path / "bench.v").write_text(LATCH_BENCH)
    model = iverilog(tmp_path, tmp_path / "bench.v", tmp_path / "DLXDICE_1.v", options=("-g2012", "-gspecify"))

    result = subprocess.run(["vvp", "-n", str(model)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    edges = {name: (float(delay), level) for name, delay, level in
             re.findall(r"^\s*(\w+) (\S+) ([01])$", result.stdout, re.MULTILINE)}
    assert edges == {"D_RISE": (pytest.approx(1.33), "1"), "D_FALL": (pytest.approx(2.33), "0"),
                     "G_RISE": (pytest.approx(3.33), "1"), "G_FALL": (pytest.approx(4.33), "0")}
    assert re.findall(r"^HELD (\S+)$", result.stdout, re.MULTILINE) == ["0", "1"]


def test_latch_with_a_combinational_enable_arc_fails(tmp_path, capsys):
    lib = write_liberty(tmp_path / "tt.lib", latch_view(opening_kind="combinational"))
    assert verilog.main(["DLXDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 1
    assert "GATE to Q is combinational in the Liberty file, rising_edge by library.toml" in capsys.readouterr().err


def test_latch_without_liberty_has_no_specify_block(tmp_path):
    assert verilog.main(["LATCH_REF", "--out", str(tmp_path)]) == 0
    text = (tmp_path / "LATCH_REF.v").read_text()
    assert "specify" not in text
    assert "        if (GATE)" in text.splitlines()
    assert text.splitlines()[1].endswith("LATCH_REF, generated from python -m woks.verilog")
    iverilog(tmp_path, tmp_path / "LATCH_REF.v", options=("-g2012", "-gspecify", "-DUSE_POWER_PINS"))


def test_timed_cell_without_a_liberty_file_fails(tmp_path, capsys):
    assert verilog.main(["DLXDICE_1", "LATCH_REF", "--out", str(tmp_path)]) == 1
    assert "no --lib, the tt Liberty file that gives the delays of DLXDICE_1" in capsys.readouterr().err
    assert not (tmp_path / "LATCH_REF.v").exists()


# ---- flip-flop -------------------------------------------------------------------------------------------------

FLOP = logic.load()["DFFDICE_1"]
FLOPS = logic.load(Path(__file__).parent / "cases" / "characterize" / "library_flop.toml")

# CLK to Q at the specify point: 3.33 ns rising, 4.33 ns falling. The block's testbench forces the register IQ.
FLOP_BENCH = """\
`timescale 1ns / 1ps

module bench;
    reg  CLK = 1'b0, D = 1'b0;
    wire Q;
    real moment;

    DFFDICE_1 dut (.CLK(CLK), .D(D), .Q(Q));

    task edge_after(input [8*8-1:0] name);
        begin
            moment = $realtime;
            @(Q) $display("%0s %0.3f %b", name, $realtime - moment, Q);
        end
    endtask

    initial begin
        #20 CLK = 1'b1;
        #20 CLK = 1'b0;
        #10 D = 1'b1;
        #20 $display("HELD %b", Q);
        CLK = 1'b1;
        edge_after("C_RISE");
        #20 D = 1'b0;
        #20 $display("HELD %b", Q);
        CLK = 1'b0;
        #20 $display("HELD %b", Q);
        CLK = 1'b1;
        edge_after("C_FALL");
        force dut.IQ = 1'b1;
        #20 $display("FORCED %b", Q);
        release dut.IQ;
        $finish;
    end
endmodule
"""


def flop_view(clock_kind="rising_edge"):
    arc = ArcView("CLK", "non_unate", cell_rise=table(3), cell_fall=table(4), rise_transition=table(5),
                  fall_transition=table(6), rise_power=table(7), fall_power=table(8), kind=clock_kind)
    output = PinView("Q", "output", function="IQ", max_capacitance=0.15, arcs=[arc])
    pins = [PinView("CLK", "input", capacitance=0.015, max_transition=3.0, clock="true"),
            PinView("D", "input", capacitance=0.01, max_transition=3.0, clock="false"), output]
    return checked(CellView("DFFDICE_1", 93.7728, logic.SUPPLIES, leakage=[("!CLK&!D&!Q", 1.0)], pins=pins,
                            flop=("IQ", "IQ_N", "D", "CLK")), "CLK", "rising", width(0.35))


def test_flop_model_stores_on_the_rising_clock(tmp_path):
    library = liberty.read(write_liberty(tmp_path / "tt.lib", flop_view()).read_text())
    arcs = verilog.delays(library, FLOP)
    assert arcs == [("CLK", "Q", pytest.approx(3.33), pytest.approx(4.33))]

    lines = verilog.module(FLOP, arcs, "tt.lib").splitlines()
    start = lines.index("    reg IQ;")
    assert lines[start:start + 5] == ["    reg IQ;", "", "    always @(posedge CLK)", "        IQ <= D;", ""]
    assert "    always @*" not in lines
    assert "    assign Q = IQ;" in lines
    assert "        (posedge CLK => (Q +: D)) = (3.330, 4.330);" in lines


def test_inverted_flop_output_has_the_inverse_and_a_negative_path():
    cell = FLOPS["DFFN_1"]
    lines = verilog.module(cell, [("CLK", "Q_N", 3.33, 4.33)], "tt.lib").splitlines()
    assert "    wire IQ_N = ~IQ;" in lines
    assert "    assign Q_N = IQ_N;" in lines
    assert "        (posedge CLK => (Q_N -: D)) = (3.330, 4.330);" in lines


@pytest.mark.parametrize("options", [("-g2012", "-gspecify"), ("-g2012", "-gspecify", "-DUSE_POWER_PINS")],
                         ids=["signal_pins", "power_pins"])
def test_flop_model_compiles_with_specify(tmp_path, options):
    lib = write_liberty(tmp_path / "tt.lib", flop_view())
    assert verilog.main(["DFFDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 0
    assert iverilog(tmp_path, tmp_path / "DFFDICE_1.v", options=options).is_file()


def test_flop_model_checks_setup_hold_and_both_widths(tmp_path):
    lib = write_liberty(tmp_path / "tt.lib", flop_view())
    assert verilog.main(["DFFDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 0
    lines = (tmp_path / "DFFDICE_1.v").read_text().splitlines()
    body = lines[lines.index("    specify") + 1:lines.index("    endspecify")]
    assert body == ["        (posedge CLK => (Q +: D)) = (3.330, 4.330);",
                    "        $setup(posedge D, posedge CLK, 0.610);",
                    "        $setup(negedge D, posedge CLK, 0.710);",
                    "        $hold(posedge CLK, posedge D, -0.190);",
                    "        $hold(posedge CLK, negedge D, -0.290);",
                    "        $width(posedge CLK, 0.350);",
                    "        $width(negedge CLK, 0.450);"]


def test_flop_without_constraints_fails(tmp_path, capsys):
    view = flop_view()
    for pin in view.pins:
        pin.constraints = []
    lib = write_liberty(tmp_path / "tt.lib", view)
    assert verilog.main(["DFFDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 1
    assert "0 setup_rising groups from CLK" in capsys.readouterr().err


def test_flop_changes_only_on_a_rising_clock(tmp_path):
    lib = write_liberty(tmp_path / "tt.lib", flop_view())
    assert verilog.main(["DFFDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 0
    (tmp_path / "bench.v").write_text(FLOP_BENCH)
    model = iverilog(tmp_path, tmp_path / "bench.v", tmp_path / "DFFDICE_1.v", options=("-g2012", "-gspecify"))

    result = subprocess.run(["vvp", "-n", str(model)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    edges = {name: (float(delay), level) for name, delay, level in
             re.findall(r"^\s*(\w+) (\S+) ([01])$", result.stdout, re.MULTILINE)}
    assert edges == {"C_RISE": (pytest.approx(3.33), "1"), "C_FALL": (pytest.approx(4.33), "0")}
    # D moved with the clock low, then with it high, then the clock fell: Q held each time
    assert re.findall(r"^HELD (\S+)$", result.stdout, re.MULTILINE) == ["0", "1", "1"]
    assert re.findall(r"^FORCED (\S+)$", result.stdout, re.MULTILINE) == ["1"]


def test_flop_with_a_combinational_clock_arc_fails(tmp_path, capsys):
    lib = write_liberty(tmp_path / "tt.lib", flop_view(clock_kind="combinational"))
    assert verilog.main(["DFFDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 1
    assert "CLK to Q is combinational in the Liberty file, rising_edge by library.toml" in capsys.readouterr().err
    assert not (tmp_path / "DFFDICE_1.v").exists()


def test_liberty_without_the_flop_clock_arc_fails(tmp_path, capsys):
    view = flop_view()
    view.pins[2].arcs = []
    lib = write_liberty(tmp_path / "tt.lib", view)
    assert verilog.main(["DFFDICE_1", "--lib", str(lib), "--out", str(tmp_path)]) == 1
    assert "DFFDICE_1 Q: 0 timing groups from CLK" in capsys.readouterr().err
