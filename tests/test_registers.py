from pathlib import Path

import pytest

from fellowphase import registers

CASES = Path(__file__).resolve().parent / "cases"


def package(tmp_path, declaration):
    path = tmp_path / "fp_pkg.sv"
    path.write_text(f"package fp_pkg;\n  {declaration}\nendpackage\n")
    return path


def test_known_table():
    assert registers.pump_table(CASES / "fp_pkg_known.sv") == (0, 1, 2, 3, 9, 10, 14, 15)


def test_band_reads_its_own_entry():
    path = CASES / "fp_pkg_known.sv"
    assert [registers.pump_code(band, path) for band in range(8)] == [0, 1, 2, 3, 9, 10, 14, 15]


def test_every_band_maps_to_the_project_table():
    table = registers.pump_table()
    assert len(table) == registers.BANDS
    assert all(0 <= code <= 15 for code in table)
    assert [registers.pump_code(band) for band in range(registers.BANDS)] == list(table)


def test_declaration_span_covers_the_table():
    text = (CASES / "fp_pkg_known.sv").read_text()
    table = registers.pump_declaration(text)
    assert table.codes == (0, 1, 2, 3, 9, 10, 14, 15)
    assert text[table.start:table.end].startswith("localparam logic [3:0] ICP_CODE [8] = '{")
    assert text[table.start:table.end].endswith("15\n  };")


@pytest.mark.parametrize("values, codes", [
    ("4'd1, 4'd2, 4'd3, 4'd4, 4'hA, 4'hB, 4'hC, 15", (1, 2, 3, 4, 10, 11, 12, 15)),
    ("15, 4'hC, 4'hB, 4'hA, 4'd4, 4'd3, 4'd2, 4'd1", (15, 12, 11, 10, 4, 3, 2, 1)),
])
def test_codes_keep_the_band_order(values, codes):
    assert registers.pump_declaration(f"localparam logic [3:0] ICP_CODE [8] = '{{{values}}};").codes == codes


def test_span_skips_a_commented_table():
    real = "localparam logic [3:0] ICP_CODE [8] = '{7, 6, 5, 4, 3, 2, 1, 0};"
    text = ("package fp_pkg;\n  /* localparam logic [3:0] ICP_CODE [8] = '{0, 0, 0, 0, 0, 0, 0, 0}; */\n"
            f"  // localparam logic [3:0] ICP_CODE [8] = '{{1, 1, 1, 1, 1, 1, 1, 1}};\n  {real}\nendpackage\n")
    table = registers.pump_declaration(text)
    assert table.codes == (7, 6, 5, 4, 3, 2, 1, 0)
    assert text[table.start:table.end] == real


@pytest.mark.parametrize("text, message", [
    ("package fp_pkg;\n  localparam int BANDS = 8;\nendpackage\n", "0 times"),
    ("localparam logic [3:0] ICP_CODE [8] = '{4'd2, 4'd2, 4'dX, 4'd3, 4'd4, 4'd3, 4'd6, 4'd7};", "4-bit literal"),
    ("localparam logic [3:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6};", "7 codes"),
])
def test_text_without_a_usable_table_fails(text, message):
    with pytest.raises(registers.TableError, match=message):
        registers.pump_declaration(text)


def test_a_later_use_of_the_table_is_not_a_declaration(tmp_path):
    path = package(tmp_path, "localparam logic [3:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6, 7};\n"
                             "  localparam logic [15:0] ICP_LO = {ICP_CODE[3], ICP_CODE[2], ICP_CODE[1], ICP_CODE[0]};")
    assert registers.pump_table(path) == (0, 1, 2, 3, 4, 5, 6, 7)


def test_garbled_table_fails():
    with pytest.raises(registers.TableError, match="4-bit literal"):
        registers.pump_table(CASES / "fp_pkg_garbled.sv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(registers.TableError, match="cannot read"):
        registers.pump_table(tmp_path / "fp_pkg.sv")


def test_missing_declaration_fails(tmp_path):
    path = package(tmp_path, "localparam int BANDS = 8;")
    with pytest.raises(registers.TableError, match="0 times"):
        registers.pump_table(path)


def test_commented_out_table_counts_as_missing(tmp_path):
    path = package(tmp_path, "// localparam logic [3:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6, 7};")
    with pytest.raises(registers.TableError, match="0 times"):
        registers.pump_table(path)


def test_second_declaration_fails(tmp_path):
    line = "localparam logic [3:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6, 7};"
    with pytest.raises(registers.TableError, match="2 times"):
        registers.pump_table(package(tmp_path, line + "\n  " + line))


@pytest.mark.parametrize("values", ["0, 1, 2, 3, 4, 5, 6", "0, 1, 2, 3, 4, 5, 6, 7, 8", "0, 1, 2, 3, 4, 5, 6, "])
def test_wrong_count_fails(tmp_path, values):
    path = package(tmp_path, f"localparam logic [3:0] ICP_CODE [8] = '{{{values}}};")
    with pytest.raises(registers.TableError):
        registers.pump_table(path)


@pytest.mark.parametrize("value", ["16", "4'd16", "4'h1F", "-1"])
def test_code_outside_four_bits_fails(tmp_path, value):
    path = package(tmp_path, f"localparam logic [3:0] ICP_CODE [8] = '{{0, 1, 2, 3, 4, 5, 6, {value}}};")
    with pytest.raises(registers.TableError):
        registers.pump_table(path)


@pytest.mark.parametrize("declaration", [
    "localparam logic [4:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6, 7};",
    "localparam logic [3:0] ICP_CODE [9] = '{0, 1, 2, 3, 4, 5, 6, 7};",
    "localparam logic [3:0] ICP_CODE [8] = {0, 1, 2, 3, 4, 5, 6, 7};",
    "localparam logic [3:0] ICP_CODE [8] = '{0, 1, 2, 3, 4, 5, 6, 7}",
])
def test_other_declarations_fail(tmp_path, declaration):
    with pytest.raises(registers.TableError):
        registers.pump_table(package(tmp_path, declaration))


@pytest.mark.parametrize("band", [-1, 8, 2.0, True, "3", None])
def test_band_outside_the_ring_fails(band):
    with pytest.raises(ValueError):
        registers.pump_code(band, CASES / "fp_pkg_known.sv")
