import shutil
import subprocess

import klayout.db as db
import pytest

from frill import layout, logic, tech
from frill.views import lef, verilog


@pytest.fixture(scope="module")
def inverter_gds(tmp_path_factory, template):
    return layout.write("frill_inv_1", tmp_path_factory.mktemp("gds") / "frill_inv_1.gds", template)


def edited(gds, tmp_path, change):
    """A copy of a cell GDS with change(layout, cell) applied."""
    built = db.Layout()
    built.read(str(gds))
    change(built, built.top_cell())
    out = tmp_path / gds.name
    built.write(str(out))
    return out


def test_inverter_abstract(inverter_gds, template):
    text = lef.macro(inverter_gds, template)
    assert "SIZE 0.96 BY 4.62 ;" in text
    assert "SITE FrillSite ;" in text
    assert text.index("PIN A") < text.index("PIN Y") < text.index("PIN VDD") < text.index("PIN VSS")
    vdd = text[text.index("PIN VDD"):text.index("END VDD")]
    assert "SHAPE ABUTMENT" in vdd and "USE POWER" in vdd and "RECT 0 4.49 0.96 4.75 ;" in vdd
    assert "RECT 0.095 1.94 0.385 2.26 ;" in text[text.index("PIN A"):text.index("END A")]
    assert "OBS" in text


@pytest.mark.parametrize("name, kind", [("frill_tap_1", "CORE WELLTAP"), ("frill_fill_2", "CORE SPACER")])
def test_classes(tmp_path, template, name, kind):
    gds = layout.write(name, tmp_path / f"{name}.gds", template)
    assert f"CLASS {kind} ;" in lef.macro(gds, template)


def test_site(template):
    text = lef.site(template)
    assert "SITE FrillSite" in text and "SIZE 0.48 BY 4.62 ;" in text


def test_missing_and_garbled_layout_fail(tmp_path, template):
    with pytest.raises(lef.AbstractError, match="cannot read the layout"):
        lef.macro(tmp_path / "frill_inv_1.gds", template)
    garbled = tmp_path / "frill_inv_1.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(lef.AbstractError, match="cannot read the layout"):
        lef.macro(garbled, template)
    empty = tmp_path / "empty" / "frill_inv_1.gds"
    empty.parent.mkdir()
    empty.write_bytes(b"")
    with pytest.raises(lef.AbstractError, match="cannot read the layout"):
        lef.macro(empty, template)


def labels(template, built):
    return built.top_cell().shapes(built.layer(*tech.layer(template, "Metal1.text")))


def test_unlabelled_pin_fails(tmp_path, template, inverter_gds):
    def drop_a(built, cell):
        shapes = labels(template, built)
        shapes.erase([shape for shape in shapes.each() if shape.text_string == "A"][0])
    with pytest.raises(lef.AbstractError, match="carries labels none"):
        lef.macro(edited(inverter_gds, tmp_path, drop_a), template)


def test_pin_with_two_labels_fails(tmp_path, template, inverter_gds):
    def second(built, cell):
        labels(template, built).insert(db.Text("Y", db.Trans(240, 2100)))
    with pytest.raises(lef.AbstractError, match=r"carries labels \['A', 'Y'\]"):
        lef.macro(edited(inverter_gds, tmp_path, second), template)


def test_bent_pin_fails(tmp_path, template, inverter_gds):
    def bend(built, cell):
        pin = built.layer(*tech.layer(template, "Metal1.pin"))
        cell.shapes(pin).insert(db.Polygon([db.Point(95, 2260), db.Point(385, 2260), db.Point(240, 2400)]))
    with pytest.raises(lef.AbstractError, match="not Manhattan"):
        lef.macro(edited(inverter_gds, tmp_path, bend), template)


def test_schematic_without_directions_fails(tmp_path):
    path = tmp_path / "c.cdl"
    path.write_text(".SUBCKT c A Y VDD VSS\n.ENDS\n")
    with pytest.raises(lef.AbstractError, match="no \\*.PININFO"):
        lef.directions(path)


def test_inverter_model_text():
    text = verilog.model("frill_inv_1")
    assert "module frill_inv_1 (Y, A);" in text and "assign Y = ~A;" in text


@pytest.mark.parametrize("function, expected", [
    ("!(A & B)", "~(A & B)"),
    ("A ^ B & C", "((A ^ B) & C)"),   # Liberty ranks ^ above &, Verilog the other way
    ("A & B ^ C", "(A & (B ^ C))"),
    ("A | B & !C", "(A | (B & ~C))"),
])
def test_function_translation(function, expected):
    assert logic.verilog(logic.parse(function, ["A", "B", "C"], "c")) == expected


@pytest.mark.parametrize("function, message", [
    ("!(A & B", "unbalanced parentheses"),
    ("A &", "ends or breaks where a pin is expected"),
    ("A B", "cannot read"),
    ("!A + B", "cannot read '\\+'"),
    ("!C", "reads C, which is no input"),
    ("", "an empty function"),
])
def test_bad_function_fails(function, message):
    with pytest.raises(logic.ExpressionError, match=message):
        logic.parse(function, ["A", "B"], "c")


def test_inverter_model_simulates(tmp_path):
    # the generated model against its truth table in Icarus
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    (tmp_path / "frill_inv_1.v").write_text(verilog.model("frill_inv_1"))
    (tmp_path / "bench.v").write_text("""module bench;
  reg A; wire Y;
  frill_inv_1 dut (.Y(Y), .A(A));
  initial begin
    A = 0; #1 if (Y !== 1'b1) $display("FAIL A=0 Y=%b", Y);
    A = 1; #1 if (Y !== 1'b0) $display("FAIL A=1 Y=%b", Y);
    $display("DONE");
  end
endmodule
""")
    subprocess.run([iverilog, "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), str(tmp_path / "frill_inv_1.v")],
                   check=True)
    out = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    assert "DONE" in out and "FAIL" not in out


def simulate(tmp_path, models, bench):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    files = []
    for name in models:
        files.append(tmp_path / f"{name}.v")
        files[-1].write_text(verilog.model(name))
    (tmp_path / "bench.v").write_text(bench)
    subprocess.run([iverilog, "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"), *map(str, files)], check=True)
    return subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout


def test_xor3_model_gives_x_for_a_bad_pair(tmp_path):
    # legal vectors give parity; an equal or open pair gives X on both outputs (design review D4)
    out = simulate(tmp_path, ["frill_xor3_dcvspgb_1"], """module bench;
  reg A, AB, B, BB, C, CB; wire X, XB; integer v;
  frill_xor3_dcvspgb_1 dut (.X(X), .XB(XB), .A(A), .AB(AB), .B(B), .BB(BB), .C(C), .CB(CB));
  initial begin
    for (v = 0; v < 8; v = v + 1) begin
      {A, B, C} = v; AB = ~A; BB = ~B; CB = ~C; #1
      $display("legal %0d %b %b", v, X, XB);
    end
    A = 1; AB = 1; B = 0; BB = 1; C = 0; CB = 1; #1 $display("equal %b %b", X, XB);
    AB = 1'bz; A = 0; #1 $display("open %b %b", X, XB);
  end
endmodule
""")
    lines = out.splitlines()
    for v in range(8):
        parity = bin(v).count("1") % 2
        assert f"legal {v} {parity} {1 - parity}" in lines
    assert "equal x x" in lines and "open x x" in lines
