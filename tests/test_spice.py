# ----------------------------------------------------------------------
#  test_spice.py   ngspice runs, failures and the deck cache
# ----------------------------------------------------------------------

import math

import pytest

from jiage import spice

DIVIDER = """* divider
.include {netlist}
V1 in 0 1.0
X1 in out half
.control
op
let vout = v(out)
print vout
{extra}
.endc
.end
"""


def write_netlist(path, resistor):
    path.write_text(f".subckt half a b\nR1 a b 1k\nR2 b 0 {resistor}\n.ends\n")


def test_values_and_cache(build_folder, plain_kit, tmp_path):
    netlist = tmp_path / "half.sp"
    write_netlist(netlist, "1k")
    deck = spice.Deck("divider", DIVIDER.format(netlist=netlist, extra=""), plain_kit, [netlist])
    assert spice.run(deck)["vout"] == pytest.approx(0.5)
    assert (deck.folder / "done").exists()
    assert spice.run(deck)["vout"] == pytest.approx(0.5)


def test_key_follows_included_netlist(build_folder, plain_kit, tmp_path):
    netlist = tmp_path / "half.sp"
    write_netlist(netlist, "1k")
    deck = spice.Deck("divider", DIVIDER.format(netlist=netlist, extra=""), plain_kit, [netlist])
    before = deck.key
    write_netlist(netlist, "3k")
    assert deck.key != before
    assert spice.run(deck)["vout"] == pytest.approx(0.75)


def test_failed_run_names_deck(build_folder, plain_kit, tmp_path):
    netlist = tmp_path / "half.sp"
    netlist.write_text(".subckt half a b\nR1 a b 1k\n.ends\n")
    text = DIVIDER.format(netlist=netlist, extra="").replace("X1 in out half", "X1 in out missing_cell")
    with pytest.raises(spice.SpiceError, match="deck broken divider"):
        spice.run(spice.Deck("broken divider", text, plain_kit, [netlist]))


def test_failed_measure_names_deck(build_folder, plain_kit, tmp_path):
    netlist = tmp_path / "half.sp"
    write_netlist(netlist, "1k")
    extra = "tran 1n 10n\nmeas tran never when v(out)=2.0"
    deck = spice.Deck("measure divider", DIVIDER.format(netlist=netlist, extra=extra), plain_kit, [netlist])
    with pytest.raises(spice.SpiceError, match="deck measure divider: measure never failed"):
        spice.run(deck)
    assert math.isnan(spice.run(deck, may_fail=True)["never"])


def test_value_cut_by_other_output_is_not_read(plain_kit, tmp_path):
    """A note written into the middle of a printed value, as a shared log once held it, leaves the value unread
    rather than read as 1 F; whole values beside it are read."""
    deck = spice.Deck("garbled", "* garbled\n.end\n", plain_kit)
    text = "c0_118 = 1.462890e-14\nc0_119 = 1.641945e-Note: Starting dynamic gmin stepping\n14\nvout = 5.000000e-01\n"
    values = spice.parse(text, deck)
    assert values == {"c0_118": pytest.approx(1.46289e-14), "vout": pytest.approx(0.5)}


def test_notes_kept_apart_and_read_for_errors(build_folder, plain_kit, tmp_path):
    """ngspice's notes on standard error go to ngspice.err, and an error among them fails the deck."""
    netlist = tmp_path / "half.sp"
    write_netlist(netlist, "1k")
    deck = spice.Deck("divider notes", DIVIDER.format(netlist=netlist, extra=""), plain_kit, [netlist])
    assert spice.run(deck)["vout"] == pytest.approx(0.5)
    assert (deck.folder / "ngspice.err").exists()
    assert "vout" not in (deck.folder / "ngspice.err").read_text()
    with pytest.raises(spice.SpiceError, match="failed: doAnalyses: TRAN:  Timestep too small"):
        spice.parse("vout = 5.000000e-01\n", deck, notes="doAnalyses: TRAN:  Timestep too small\n")


@pytest.mark.parametrize("workers", ["1", "2"])
def test_failed_deck_returned_when_asked(build_folder, plain_kit, tmp_path, monkeypatch, workers):
    """A sweep takes a failed deck as its result; without errors the same batch raises."""
    monkeypatch.setenv("JIAGE_JOBS", workers)
    decks = dividers(tmp_path, plain_kit, 2)
    decks[1].text = decks[1].text.replace("X1 in out half", "X1 in out missing_cell")
    spice.configure("loky", quiet=True)
    results = spice.run_all(decks, errors=True)
    assert results[0]["vout"] == pytest.approx(0.5)
    assert isinstance(results[1], spice.SpiceError) and "divider 1" in str(results[1])
    with pytest.raises(spice.SpiceError, match="divider 1"):
        spice.run_all(decks)


def test_missing_include(build_folder, plain_kit, tmp_path):
    deck = spice.Deck("lost", DIVIDER.format(netlist=tmp_path / "none.sp", extra=""), plain_kit,
                      [tmp_path / "none.sp"])
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.run(deck)


# Backends and progress

@pytest.fixture
def two_jobs(monkeypatch):
    monkeypatch.setenv("JIAGE_JOBS", "2")
    monkeypatch.setattr(spice, "LEDGER", [])
    yield
    spice.configure()
    spice.close_cluster()


def dividers(folder, plain_kit, count=6):
    decks = []
    for index in range(count):
        netlist = folder / f"half{index}.sp"
        write_netlist(netlist, f"{index + 1}k")
        decks.append(spice.Deck(f"divider {index}", DIVIDER.format(netlist=netlist, extra=""), plain_kit, [netlist]))
    return decks


def test_backends_agree(build_folder, plain_kit, tmp_path, monkeypatch, two_jobs):
    decks = dividers(tmp_path, plain_kit)
    results = {}
    for backend in spice.BACKENDS:
        monkeypatch.setattr(spice, "BUILD", build_folder / backend)
        spice.configure(backend, quiet=True)
        results[backend] = spice.run_all(decks)
        assert all((deck.folder / "cpu_s").exists() for deck in decks)
    assert results["loky"] == results["dask"]
    assert [values["vout"] for values in results["dask"]] == pytest.approx([n / (n + 1) for n in range(1, 7)])
    assert not any(entry["cached"] for entry in spice.LEDGER)
    assert len(spice.LEDGER) == 2 * len(decks)


def test_unknown_backend():
    with pytest.raises(ValueError, match="unknown backend 'ray'"):
        spice.configure("ray")


def corner_decks(folder, plain_kit, cells, corners, count):
    """Dividers of each cell at each corner pair, count of each, with the pairs named as a delay deck names its
    fresh and aged members."""
    plain_kit.name = "plain"
    decks = []
    for cell in cells:
        for corner in corners:
            for index in range(count):
                netlist = folder / f"{cell}_{corner}_{index}.sp"
                write_netlist(netlist, f"{index + 1}k")
                decks.append(spice.Deck(f"{cell} A {corner} {index}", DIVIDER.format(netlist=netlist, extra=""),
                                        plain_kit, [netlist], cell=cell, corners=[corner, f"{corner}_eol10y"]))
    return decks


def test_progress_on_stderr(build_folder, plain_kit, tmp_path, capfd, two_jobs):
    decks = corner_decks(tmp_path, plain_kit, ["divider_1"], ["tt_25C"], 12)
    spice.run_all(decks, stage="round 2")
    out, err = capfd.readouterr()
    lines = err.splitlines()
    assert out == ""
    assert 1 < len(lines) <= 10
    head = "jiage: round 2  plain  divider_1 at tt_25C+tt_25C_eol10y  "
    assert all(line.startswith(head) and " of 12 decks  CPU " in line for line in lines)
    assert lines[-1].startswith(head + "12 of 12 decks  CPU ") and lines[-1].endswith("  done")


def test_progress_names_groups(build_folder, plain_kit, tmp_path, capfd, two_jobs):
    """Two cells at two corner pairs, three decks each: a report every second deck names the groups that moved,
    each with its own count, ahead of the batch line."""
    decks = corner_decks(tmp_path, plain_kit, ["divider_1", "divider_2"], ["tt_25C", "ss_125C"], 3)
    spice.run_all(decks, stage="round 0")
    out, err = capfd.readouterr()
    assert out == ""
    lines = err.splitlines()
    assert lines[-1].endswith("  done")

    head = "jiage: round 0  plain  "
    batch = head + "2 cells at 4 corners  {} of 12 decks"
    tt_1, ss_1, tt_2, ss_2 = (head + f"{cell} at {corner}+{corner}_eol10y  {{}} of 3 decks"
                              for cell in ("divider_1", "divider_2") for corner in ("tt_25C", "ss_125C"))
    assert [line.split("  CPU ")[0] for line in lines] == [
        tt_1.format(2), batch.format(2),
        tt_1.format(3), ss_1.format(1), batch.format(4),
        ss_1.format(3), batch.format(6),
        tt_2.format(2), batch.format(8),
        tt_2.format(3), ss_2.format(1), batch.format(10),
        ss_2.format(3), batch.format(12)]
    assert [(entry["deck"], entry["stage"]) for entry in spice.LEDGER] == [(deck.name, "round 0") for deck in decks]
    assert {entry["kit"] for entry in spice.LEDGER} == {deck.kit.name for deck in decks}


def test_progress_folds_groups(plain_kit, tmp_path):
    """Five cells moved in one tenth take one line for their kit and corners."""
    decks = corner_decks(tmp_path, plain_kit, [f"divider_{index}" for index in range(5)], ["tt_25C"], 1)
    decks += corner_decks(tmp_path, plain_kit, ["divider_9"], ["ss_125C"], 1)
    assert spice.progress(decks, 5, 0) == ["plain  5 cells at tt_25C+tt_25C_eol10y  5 of 5 decks"]
    assert spice.progress(decks, 6, 5) == ["plain  divider_9 at ss_125C+ss_125C_eol10y  1 of 1 decks"]
    assert spice.progress(decks, 3, 0) == [f"plain  divider_{index} at tt_25C+tt_25C_eol10y  1 of 1 decks"
                                           for index in range(3)]


def test_progress_folds_corners(plain_kit, tmp_path):
    """Four cells at four corner pairs moved in one tenth take one line for their kit."""
    decks = [deck for index, corner in enumerate(["tt_25C", "ss_125C", "ff_m40C", "tt_100C"])
             for deck in corner_decks(tmp_path, plain_kit, [f"divider_{index}"], [corner], 1)]
    assert spice.progress(decks, 4, 0) == ["plain  4 cells at 8 corners  4 of 4 decks"]


def test_progress_without_cell(plain_kit, tmp_path):
    """A deck built without a cell or corners is named by its kit alone."""
    plain_kit.name = "plain"
    assert spice.work(dividers(tmp_path, plain_kit, 2)) == "plain"


def test_quiet(build_folder, plain_kit, tmp_path, capfd, two_jobs):
    spice.configure(quiet=True)
    spice.run_all(corner_decks(tmp_path, plain_kit, ["divider_1", "divider_2"], ["tt_25C", "ss_125C"], 2),
                  stage="probe")
    assert capfd.readouterr() == ("", "")
