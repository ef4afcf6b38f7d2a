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


def test_progress_on_stderr(build_folder, plain_kit, tmp_path, capfd, two_jobs):
    decks = dividers(tmp_path, plain_kit, 12)
    spice.run_all(decks, stage="round 2")
    out, err = capfd.readouterr()
    lines = err.splitlines()
    assert out == ""
    assert 1 < len(lines) <= 10
    assert all(line.startswith("jiage: round 2  ") and " of 12 decks  CPU " in line for line in lines)
    assert lines[-1].startswith("jiage: round 2  12 of 12 decks") and lines[-1].endswith("  done")


def test_quiet(build_folder, plain_kit, tmp_path, capfd, two_jobs):
    spice.configure(quiet=True)
    spice.run_all(dividers(tmp_path, plain_kit), stage="probe")
    assert capfd.readouterr() == ("", "")
