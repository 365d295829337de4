import threading

import pytest

from haskew import spice

DECK = """* rc step
.include "{net}"
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
x1 in out rc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 3n
meas tran vout find v(out) at=2n
wrdata step.txt v(out)
.endc
.end
"""

NET = """.subckt rc in out
r1 in out {r}
c1 out 0 1p
.ends
"""


def folder_with(tmp_path, name, resistance):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(NET.format(r=resistance))
    return folder, DECK.format(net=folder / "cells.spice")


def test_a_run_gives_its_log_and_its_own_cpu_seconds(tmp_path):
    folder, deck = folder_with(tmp_path, "lane", 1000)
    text, cpu = spice.run_measured(deck, folder, "step")
    # 1 - exp(-1 ns / 1 ns)
    assert spice.measures(text)["vout"] == pytest.approx(0.632, abs=0.01)
    assert (folder / "step.log").read_text() == text
    assert spice.read_table(folder / "step.txt")["v(out)"].size > 10
    assert 0 < cpu < 30


def test_the_resistor_sets_the_answer(tmp_path):
    folder, deck = folder_with(tmp_path, "model", 2000)
    # 1 - exp(-1 ns / 2 ns)
    assert spice.measures(spice.run(deck, folder, "step"))["vout"] == pytest.approx(0.393, abs=0.01)


def test_two_runs_at_once_each_count_their_own_cpu(tmp_path):
    # a longer run beside a short one: each figure is its own process's, not the pair's
    folders = [folder_with(tmp_path, name, 1000) for name in ("short", "long")]
    decks = [folders[0][1], folders[1][1].replace("tran 10p 3n", "tran 0.1p 3n")]
    results = [None, None]

    def bench(index):
        results[index] = spice.run_measured(decks[index], folders[index][0], "step")

    threads = [threading.Thread(target=bench, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert results[1][1] > 3 * results[0][1]


def test_a_failed_deck_raises(tmp_path):
    folder, deck = folder_with(tmp_path, "lane", 1000)
    with pytest.raises(spice.SimulationError):
        spice.run_measured(deck.replace("x1 in out rc", "x1 in out nosuchcell"), folder, "step")


def test_a_missing_include_fails(tmp_path):
    folder, deck = folder_with(tmp_path, "lane", 1000)
    (folder / "cells.spice").unlink()
    with pytest.raises(spice.SimulationError):
        spice.run(deck, folder, "step")


def test_project_paths_are_made_full_and_others_kept():
    assert spice.project_path_line(".include spice/tx_drv.spice", "/root") == '.include "/root/spice/tx_drv.spice"'
    assert spice.project_path_line('.include "/abs/x.spice"', "/root") == '.include "/abs/x.spice"'
    assert spice.project_path_line(".include /abs/x.spice", "/root") == ".include /abs/x.spice"
    assert spice.project_path_line("shell python3 $ROOT/benches/cpu_seconds.py", "/root") == \
        "shell python3 /root/benches/cpu_seconds.py"
    assert spice.project_path_line("vdd VDD 0 {vdd}", "/root") == "vdd VDD 0 {vdd}"
