import threading

import pytest

from haskew import spice

DECK = """* rc step
.include "{net}"
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
x1 in out rc
.control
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
    (folder / "cells.spice").write_text(f"* The cells of bench {name}\n" + NET.format(r=resistance))
    return folder, DECK.format(net=folder / "cells.spice")


def test_equal_decks_in_two_folders_run_once(tmp_path):
    store = tmp_path / "store"
    first, deck_first = folder_with(tmp_path, "lane", 1000)
    second, deck_second = folder_with(tmp_path, "model", 1000)

    text, copied = spice.run_shared(deck_first, first, "step", store)
    assert not copied
    # 1 - exp(-1 ns / 1 ns)
    assert spice.measures(text)["vout"] == pytest.approx(0.632, abs=0.01)

    text, copied = spice.run_shared(deck_second, second, "step", store)
    assert copied
    assert spice.measures(text)["vout"] == pytest.approx(0.632, abs=0.01)
    assert (second / "step.txt").read_text() == (first / "step.txt").read_text()
    assert (second / "step.sp").read_text() == deck_second


def test_a_changed_netlist_runs_again(tmp_path):
    store = tmp_path / "store"
    first, deck_first = folder_with(tmp_path, "lane", 1000)
    second, deck_second = folder_with(tmp_path, "model", 2000)
    spice.run_shared(deck_first, first, "step", store)

    text, copied = spice.run_shared(deck_second, second, "step", store)
    assert not copied
    # 1 - exp(-1 ns / 2 ns)
    assert spice.measures(text)["vout"] == pytest.approx(0.393, abs=0.01)


def test_two_benches_at_once_share_one_run(tmp_path):
    store = tmp_path / "store"
    folders = [folder_with(tmp_path, name, 1000) for name in ("lane", "model")]
    results = [None, None]

    def bench(index):
        folder, deck = folders[index]
        results[index] = spice.run_shared(deck, folder, "step", store)

    threads = [threading.Thread(target=bench, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert sorted(copied for _, copied in results) == [False, True]


def test_a_failed_deck_is_not_kept(tmp_path):
    store = tmp_path / "store"
    folder, deck = folder_with(tmp_path, "lane", 1000)
    broken = deck.replace("x1 in out rc", "x1 in out nosuchcell")
    with pytest.raises(spice.SimulationError):
        spice.run_shared(broken, folder, "step", store)
    with pytest.raises(spice.SimulationError):
        spice.run_shared(broken, folder, "step", store)


def test_a_missing_include_fails(tmp_path):
    folder, deck = folder_with(tmp_path, "lane", 1000)
    (folder / "cells.spice").unlink()
    with pytest.raises(spice.SimulationError, match="not a file"):
        spice.deck_key(deck, folder)


def test_keep_once_makes_a_key_once_and_keeps_nothing_from_a_failure(tmp_path):
    calls = []

    def make(folder):
        calls.append(folder)
        (folder / "out.txt").write_text("made")

    first, made = spice.keep_once(tmp_path, "key", make)
    again, made_again = spice.keep_once(tmp_path, "key", make)
    assert (made, made_again) == (True, False)
    assert first == again and (again / "out.txt").read_text() == "made" and len(calls) == 1

    def broken(folder):
        (folder / "half.txt").write_text("half")
        raise RuntimeError("tool failed")

    with pytest.raises(RuntimeError):
        spice.keep_once(tmp_path, "other", broken)
    assert not (tmp_path / "other").exists()
    # a later call makes it anew
    assert spice.keep_once(tmp_path, "other", make)[1] is True
