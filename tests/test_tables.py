import importlib.util
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "tables_config.toml"
BASE_COMMAND = "signoff run signoff/fellowphase.toml --release -j 4"

# the generator is a script under doc, so it is loaded by path
source = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(source)
sys.modules["tables"] = tables
source.loader.exec_module(tables)


@pytest.fixture
def rows():
    return tables.load_rows(CONFIG)


def row(rows, name):
    return next(entry for entry in rows if entry.name == name)


def wire_study(rows):
    base = tables.read_run(CASES / "tables_base", rows, "acb7573", BASE_COMMAND)
    wire = tables.read_run(CASES / "tables_wire", rows)
    lines = tables.wire_lines(rows, base, wire)
    return base, wire, {(line.row.name, line.corner): line for line in lines}


# margins and status

def test_max_row_margin_in_both_directions(rows):
    pump = row(rows, "pump_match")
    assert pump.margin(Decimal("3.2")) == Decimal("1.8")
    assert pump.margin(Decimal("5.4")) == Decimal("-0.4")
    assert pump.status(Decimal("5")) == "met"
    assert pump.status(Decimal("5.01")) == "missed"


def test_min_row_margin_in_both_directions(rows):
    fmax = row(rows, "divider_fmax")
    assert fmax.margin(Decimal("5.3")) == Decimal("0.7")
    assert fmax.margin(Decimal("4.5")) == Decimal("-0.1")
    assert fmax.status(Decimal("4.6")) == "met"
    assert fmax.status(Decimal("4.59")) == "missed"


@pytest.mark.parametrize("value, margin", [("6.01", "0.02"), ("5.98", "0.01"), ("6.05", "-0.02"),
                                           ("5.90", "-0.07")])
def test_two_sided_row_takes_the_nearer_bound(rows, value, margin):
    assert row(rows, "cycles_ring_frequency").margin(Decimal(value)) == Decimal(margin)


def test_missing_figure_is_never_met(rows):
    for entry in rows:
        assert entry.status(None) == "not measured"


def test_lone_max_met_only_by_a_negative_figure_is_missed(rows):
    assert row(rows, "ring_divide_ff_rc_high").status(Decimal("-1")) == "missed"
    assert row(rows, "reference_spur").status(Decimal("-41.2")) == "met"


def test_limits_read_as_printed(rows):
    assert row(rows, "cycles_ring_frequency").limit() == "5.97 to 6.03"
    assert row(rows, "divider_fmax").limit() == "at least 4.6"
    assert row(rows, "pump_match").limit() == "at most 5"


# wire study

def test_known_figures_and_margins(rows):
    _, _, lines = wire_study(rows)
    assert lines["pump_match", "tt"].cells() == ["pump_match", "tt", "at most 5", "%", "3.2", "1.8", "5.4",
                                                 "-0.4", "missed"]
    assert lines["divider_fmax", "ss"].cells()[4:] == ["4.9", "0.3", "4.5", "-0.1", "missed"]
    assert lines["cycles_ring_frequency", "tt"].cells()[4:] == ["6.01", "0.02", "6.02", "0.01", "met"]
    assert lines["cycles_ring_frequency", "ss"].cells()[4:] == ["5.98", "0.01", "5.975", "0.005", "met"]


def test_figure_missing_from_the_wire_run(rows):
    _, _, lines = wire_study(rows)
    line = lines["divider_fmax", "ff"]
    assert line.base == Decimal("6.2") and line.wire is None
    assert line.cells()[6:] == ["not measured", "", "not measured"]


def test_row_at_its_own_point_is_not_read_from_a_plain_corner(rows):
    _, _, lines = wire_study(rows)
    line = lines["ring_divide_ff_rc_high", "ff"]
    assert line.params == {"rscale": Decimal("1.2"), "cscale": Decimal("1.2")}
    assert line.base == 0 and line.wire is None


def test_rows_keep_their_own_corners_and_benches(rows):
    _, _, lines = wire_study(rows)
    assert ("power", "tt") in lines and ("power", "ss") not in lines
    assert not any(name == "logic_bench" for name, _ in lines)
    assert len(lines) == 3 * 4 + 2


def test_rows_met_then_missed(rows):
    base, wire, lines = wire_study(rows)
    _, lost = tables.wire_section(list(lines.values()), base, wire, Decimal("0.15e-15"))
    assert sorted((line.row.name, line.corner) for line in lost) == [
        ("divider_fmax", "ss"), ("pump_match", "tt"), ("reference_spur", "tt")]


def test_section_names_runs_and_cpu_time(rows):
    base, wire, lines = wire_study(rows)
    text, _ = tables.wire_section(list(lines.values()), base, wire, tables.wire_load(CONFIG))
    assert "| 0.15 fF | acb7573 | `signoff run signoff/fellowphase.toml --release -j 4` |" in text
    assert "--at cwire=0.3e-15" in text
    assert "2 min over 3 bench runs (1 printed no CPU time and are not counted)" in text
    assert "| reference_spur (stretch) | tt |" in text
    assert ("Rows met at 0.15 fF and missed at 0.3 fF: pump_match at tt, divider_fmax at ss, "
            "reference_spur (stretch) at tt.") in text
    assert "schematic netlists" in text


def test_wire_load_of_the_corners():
    assert tables.wire_load(CONFIG) == Decimal("0.15e-15")
    assert tables.femtofarads(Decimal("0.3e-15")) == "0.3 fF"


def test_corner_without_a_wire_load_is_refused(tmp_path):
    config = tmp_path / "signoff" / "other.toml"
    config.parent.mkdir()
    config.write_text(CONFIG.read_text().replace(", cwire = 0.15e-15}", "}", 1))
    with pytest.raises(ValueError, match="cwire"):
        tables.wire_load(config)


def test_wire_run_without_cwire_is_refused(rows):
    base, _, lines = wire_study(rows)
    plain = tables.read_run(CASES / "tables_wire", rows, command="signoff sim signoff/fellowphase.toml cp "
                            "--corner tt,ss,ff -j 2 --out build/wires")
    with pytest.raises(ValueError, match="sets no cwire"):
        tables.wire_section(list(lines.values()), base, plain, Decimal("0.15e-15"))


def test_run_without_a_record_is_refused(rows):
    with pytest.raises(ValueError, match="no commit or command"):
        tables.read_run(CASES / "tables_base", rows)


# garbled input

def test_garbled_case_raises(rows):
    with pytest.raises(ValueError, match="fields"):
        tables.read_values(CASES / "tables_garbled.csv", rows)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\npump_match,tt,3.2,%\n", "header"),
    ("", "header"),
    ("row,where,value,unit,netlist\npump_match,tt,3.2.1,%,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\npump_match,tt,nan,%,schematic\n", "finite"),
    ("row,where,value,unit,netlist\npump_match,,3.2,%,schematic\n", "corner"),
    ("row,where,value,unit,netlist\npump_match,tt cwire,3.2,%,schematic\n", "NAME=VALUE"),
    ("row,where,value,unit,netlist\npump_match,tt cwire=x,3.2,%,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\npump_mismatch,tt,3.2,%,schematic\n", "not in the configuration"),
    ("row,where,value,unit,netlist\npump_match,tt,3.2,mV,schematic\n", "configuration says"),
    ("row,where,value,unit,netlist\npump_match,tt,3.2,%,schematic\npump_match,tt,3.3,%,schematic\n", "twice"),
])
def test_garbled_values_raise(tmp_path, rows, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        tables.read_values(path, rows)


def test_missing_values_file_raises(tmp_path, rows):
    with pytest.raises(FileNotFoundError):
        tables.read_values(tmp_path / "values.csv", rows)


@pytest.mark.parametrize("command, message", [
    ("make signoff", "not a signoff"),
    ("signoff sim signoff/fellowphase.toml cp --at cwire", "NAME=VALUES"),
    ("signoff sim signoff/fellowphase.toml cp --at vdd=0.665,0.735", "sweep"),
])
def test_unreadable_commands_raise(command, message):
    with pytest.raises(ValueError, match=message):
        tables.parse_command(command)


# crossings

def crossing(tmp_path, name, command, values):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "run.txt").write_text(f"commit acb7573\ncommand {command}\n")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return folder


def test_crossing_cells(tmp_path, rows):
    cold = crossing(tmp_path, "ss_cold", "signoff sim signoff/fellowphase.toml cp divn cycles --corner ss "
                    "--at temp=-40 -j 2 --out build/crossings/ss_cold",
                    "pump_match,ss temp=-40.0,5.6,%,schematic\ncycles_ring_frequency,ss temp=-40.0,6.0,GHz,"
                    "schematic\npump_match,ss,1.0,%,schematic\n")
    hot = crossing(tmp_path, "ff_hot_low", "signoff sim signoff/fellowphase.toml cp divn ring --corner ff "
                   "--at temp=125 --at vdd=0.665 -j 2 --out build/crossings/ff_hot_low",
                   "pump_match,ff temp=125.0 vdd=0.665,2.5,%,schematic\n"
                   "divider_fmax,ff temp=125.0 vdd=0.665,4.7,GHz,schematic\n"
                   "ring_divide_ff_rc_high,ff temp=125.0 vdd=0.665,0,,schematic\n"
                   "ring_divide_ff_rc_high,ff cscale=1.2 rscale=1.2 temp=125.0 vdd=0.665,3,,schematic\n")
    runs = [tables.read_run(folder, rows) for folder in (cold, hot)]
    text, misses = tables.crossing_section(rows, runs)
    assert "| pump_match | at most 5 | % | 5.6 missed | 2.5 met |" in text
    assert "| divider_fmax | at least 4.6 | GHz | not measured | 4.7 met |" in text
    assert "| cycles_ring_frequency | 5.97 to 6.03 | GHz | 6 met | - |" in text
    assert "| ring_divide_ff_rc_high | at most 0 |  | - | 3 missed |" in text
    assert "| power |" not in text
    assert "| ff_hot_low | ff | temp 125, vdd 0.665 | acb7573 |" in text
    assert sorted(misses) == [("divider_fmax", "ss_cold", "not measured"), ("pump_match", "ss_cold", "5.6 missed"),
                              ("ring_divide_ff_rc_high", "ff_hot_low", "3 missed")]


def test_crossing_value_wins_over_the_row_point(tmp_path, rows):
    low = crossing(tmp_path, "ff_rc_low", "signoff sim signoff/fellowphase.toml ring --corner ff --at rscale=0.8 "
                   "--at cscale=0.8", "ring_divide_ff_rc_high,ff cscale=0.8 rscale=0.8,2,,schematic\n")
    text, _ = tables.crossing_section(rows, [tables.read_run(low, rows)])
    assert "| ring_divide_ff_rc_high | at most 0 |  | 2 missed |" in text


def test_crossing_at_several_corners_is_refused(tmp_path, rows):
    folder = crossing(tmp_path, "mixed", "signoff sim signoff/fellowphase.toml cp --corner ss,ff --at temp=-40",
                      "")
    with pytest.raises(ValueError, match="exactly one corner"):
        tables.crossing_section(rows, [tables.read_run(folder, rows)])


# placing the text

def test_text_goes_between_the_markers(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Datasheet\n\n<!-- wires: begin -->\nold\n<!-- wires: end -->\n\nAfter.\n")
    written = tables.place("table\n", "wires", "Doubled wire load", datasheet, tmp_path / "wires.md")
    assert written == datasheet
    text = datasheet.read_text()
    assert "old" not in text and text.endswith("table\n<!-- wires: end -->\n\nAfter.\n")
    assert "generated by doc/tables.py wires" in text
    assert not (tmp_path / "wires.md").exists()


def test_text_without_markers_goes_to_its_own_file(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("# Datasheet\n")
    written = tables.place("table\n", "wires", "Doubled wire load", datasheet, tmp_path / "wires.md")
    assert written == tmp_path / "wires.md"
    assert written.read_text().startswith("<!-- generated by doc/tables.py wires")
    assert datasheet.read_text() == "# Datasheet\n"


def test_broken_markers_raise(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text("<!-- wires: end -->\n<!-- wires: begin -->\n")
    with pytest.raises(ValueError, match="markers"):
        tables.place("table\n", "wires", "Doubled wire load", datasheet, tmp_path / "wires.md")


# CPU table of a sign-off run

CPU_RUN = CASES / "tables_cpu"


def test_cpu_figures_by_bench_and_point():
    found = tables.bench_cpu(CPU_RUN / "spec")
    assert found["iq"] == {"tt": 940.0, "ss": 960.0, "ff": 1644.4}
    assert found["ring"]["ff_rscale_1.2"] == 225.4
    assert found["cp"] == {"tt": None}


def test_cpu_table_orders_benches_by_their_total():
    text, total, missing = tables.cpu_section(CPU_RUN, "abc1234")
    lines = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Bench")]
    names = [line.split("|")[1].strip() for line in lines]
    # iq (3,545 s) before ring (545 s) and logic (512 s), and the bench without a figure last
    assert names[:4] == ["iq", "ring", "logic", "cp"]
    assert "| iq | 940 | 960 | 1,644 |  |" in text
    assert "| ring | 147 |  | 172 | 225 at ff_rscale_1.2 |" in text
    assert total == pytest.approx(940.0 + 960.0 + 1644.4 + 147.2 + 172.0 + 225.4 + 511.5)
    assert "commit abc1234" in text


def test_cpu_missing_figure_is_named_and_never_a_zero():
    text, total, missing = tables.cpu_section(CPU_RUN, "abc1234")
    assert missing == ["cp at tt"]
    assert "| cp | no cpu_s |  |  |  |" in text
    assert "No CPU figure was printed by cp at tt" in text


def test_cpu_faults_table():
    text, _, _ = tables.cpu_section(CPU_RUN, "abc1234")
    assert "| pump_bits_crossed | loop_gain | 254 | 248 |  |  |" in text
    assert "they took 8 CPU minutes" in text


def test_cpu_garbled_figure_raises(tmp_path):
    log = tmp_path / "spec" / "ring" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("cpu_s = fast\n")
    with pytest.raises(ValueError, match="cpu_s"):
        tables.bench_cpu(tmp_path / "spec")


def test_cpu_run_without_logs_raises(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="no bench logs"):
        tables.cpu_section(tmp_path, "abc1234")
