import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import spice, tuning  # noqa: E402

PAIR = """.subckt pair d g vss
N1 d g vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)}
N2 d g vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)}
.ends
.subckt single d g vss
N1 d g vss vss nmos_lvt l=21n nfin=2 delvtrand={vtmm*agauss(0,1,1)}
.ends
"""


@pytest.fixture
def folder(tmp_path):
    kit = spice.KIT
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}/models/osdi/bsimcmg.osdi\n")
    (tmp_path / "header.spice").write_text(
        f"* tt\n.include {kit}/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(PAIR)
    spice.merged_netlist(tmp_path, tmp_path / "cells.spice")
    return tmp_path


def deck(netlist, vtmm_line, seed=None, control=""):
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    return (f"mismatch guard\n{seed_line}.include header.spice\n.include {netlist}\n{vtmm_line}\n"
            "vdd vdd 0 {vdd}\nvg g 0 0.35\n"
            "vd1 vdd d1 0\nvd2 vdd d2 0\nvd3 vdd d3 0\n"
            "X1 d1 g 0 pair\nX2 d2 g 0 single\nX3 d3 g 0 single\n"
            f".control\n{control}op\nlet first = i(vd2)\nlet second = i(vd3)\nlet joined = i(vd1)\n"
            f"print first\nprint second\nprint joined\necho {spice.DONE}\n.endc\n.end\n")


def currents(folder, name, text):
    values = spice.measures(spice.run(folder, name, text), ["first", "second", "joined"])
    return values["first"], values["second"], values["joined"]


def test_joined_netlist_carries_the_mark(folder):
    text = (folder / "cells_merged.spice").read_text()
    assert text.splitlines()[0] == spice.JOINED_MARK
    assert "nfin=4" in text and "delvtrand" not in text.split(".subckt single")[0]


def test_joined_netlist_with_mismatch_is_refused(folder):
    with pytest.raises(spice.SimulationError, match="joined"):
        spice.run(folder, "joined_mismatch", deck("cells_merged.spice", ".param vtmm=0.01"))
    assert not (folder / "joined_mismatch.log").exists()


def test_unjoined_netlist_with_mismatch_runs(folder):
    first, second, _ = currents(folder, "unjoined_mismatch", deck("cells.spice", ".param vtmm=0.01", seed=3))
    assert first > 0 and second > 0


def test_joined_netlist_without_mismatch_runs(folder):
    first, second, joined = currents(folder, "joined_nominal", deck("cells_merged.spice", ".param vtmm=0"))
    assert first == second
    assert joined == pytest.approx(2 * first, rel=1e-6)


@pytest.mark.parametrize("line", [".param vtmm", ".param vtmm=", ".param vtmm 0", ".param vtmm=0.0.1",
                                  ".param vtmm={0.01}", ".param vtmm={sigma}", ".param vtmm=sigma",
                                  ".param vtmm='0'", ".param vtmm=0 vtmm=10m", "+ vtmm=1e-2",
                                  "* no setting at all"])
def test_garbled_or_missing_vtmm_on_a_joined_netlist_is_refused(folder, line):
    with pytest.raises(spice.SimulationError, match="joined"):
        spice.refuse_joined_mismatch(deck("cells_merged.spice", line), folder)


@pytest.mark.parametrize("line", [".param vtmm=0", ".param vtmm = 0.0", ".PARAM VTMM=0e0", ".param vtmm=0 $ nominal",
                                  ".param vtmm=0\n* .param vtmm=0.01 in the mismatch deck"])
def test_plain_zero_on_a_joined_netlist_is_accepted(folder, line):
    spice.refuse_joined_mismatch(deck("cells_merged.spice", line), folder)


def test_mismatch_set_in_the_control_block_is_refused(folder):
    text = deck("cells_merged.spice", ".param vtmm=0", control="alterparam vtmm=0.01\nreset\n")
    with pytest.raises(spice.SimulationError, match="alterparam"):
        spice.refuse_joined_mismatch(text, folder)


def test_joined_netlist_reached_through_a_nested_include_is_refused(folder):
    (folder / "wrapper.spice").write_text(".include cells_merged.spice\n")
    (folder / "setting.spice").write_text(".param vtmm=0.01\n")
    text = deck("wrapper.spice", ".include setting.spice")
    with pytest.raises(spice.SimulationError, match="joined"):
        spice.refuse_joined_mismatch(text, folder)


def test_joined_text_pasted_into_a_deck_is_refused(folder):
    pasted = (folder / "cells_merged.spice").read_text()
    text = deck("cells.spice", ".param vtmm=0.01").replace(".include cells.spice\n", pasted)
    with pytest.raises(spice.SimulationError, match="joined"):
        spice.refuse_joined_mismatch(text, folder)


def test_missing_include_fails_the_check(folder):
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.refuse_joined_mismatch(deck("absent.spice", ".param vtmm=0"), folder)


# ngspice must be on the path here: a missing simulator fails these tests
def test_instances_draw_their_own_offsets_and_a_seed_repeats(folder):
    first, second, _ = currents(folder, "seed5", deck("cells.spice", ".param vtmm=0.01", seed=5))
    again = currents(folder, "seed5_again", deck("cells.spice", ".param vtmm=0.01", seed=5))[:2]
    other = currents(folder, "seed6", deck("cells.spice", ".param vtmm=0.01", seed=6))[:2]
    nominal = currents(folder, "nominal", deck("cells.spice", ".param vtmm=0", seed=5))[:2]
    assert first != second
    assert (first, second) == again
    assert other != (first, second)
    assert nominal[0] == nominal[1]
    assert abs(first - nominal[0]) > 1e-4 * nominal[0]


def test_a_stopped_ring_is_told_apart_from_a_failed_run():
    time = np.linspace(0, 5e-9, 2001)
    with pytest.raises(tuning.RingFailure) as stopped:
        tuning.ring_frequency_ghz(time, 1e-3 * np.ones_like(time), 1e-9)
    assert stopped.value.crossings == 0
    assert isinstance(stopped.value, spice.SimulationError)

    slow = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(tuning.RingFailure) as few:
        tuning.ring_frequency_ghz(time, slow, 1e-9)
    assert 2 <= few.value.crossings < 6
    assert tuning.ring_frequency_ghz(time, np.sin(2 * np.pi * 3e9 * time), 1e-9) == pytest.approx(3.0, rel=1e-3)
