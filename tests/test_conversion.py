import pytest

from tyrlux import conversion


def test_deck_stands_alone(tmp_path):
    deck = conversion.write_deck(tmp_path / "run", 3.0, 20.0, "header.spice", "cells.spice")
    text = deck.read_text()
    assert "$ROOT" not in text
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert 'sim_args=["control.vvp"]' in text
    assert (tmp_path / "run" / "control.vvp").stat().st_size > 0
    assert (tmp_path / "run" / "light.spice").read_text().count("xframe") == 2
    assert ".subckt tyrlux_top" in text


def test_deck_without_stimulus_fails(tmp_path, monkeypatch):
    plain = tmp_path / "plain.sp"
    plain.write_text("* no light\n.end\n")
    monkeypatch.setattr(conversion, "DECK", plain)
    with pytest.raises(conversion.ConversionError):
        conversion.write_deck(tmp_path / "run", 3.0, 20.0, "h", "n")


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(conversion.ConversionError):
        conversion.run([(3.0, 20.0)])


def bits(text):
    """Trim source expressions of a written deck, by bit name."""
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("vtrim_")}


def test_trim_code_reaches_the_deck(tmp_path):
    text = conversion.write_deck(tmp_path / "run", 3.0, 0.0, "h", "n", trim_code=-21).read_text()
    assert ".param trim_code=-21" in text and ".param trim_code=0" not in text
    assert len(bits(text)) == 10
    plain = conversion.write_deck(tmp_path / "zero", 3.0, 0.0, "h", "n").read_text()
    assert ".param trim_code=0" in plain


def test_deck_without_trim_line_fails(tmp_path, monkeypatch):
    plain = tmp_path / "plain.sp"
    plain.write_text("* no trim\n.include $ROOT/build/stimulus/light_3ns_20fc.spice\n.end\n")
    monkeypatch.setattr(conversion, "DECK", plain)
    with pytest.raises(conversion.ConversionError):
        conversion.write_deck(tmp_path / "run", 3.0, 20.0, "h", "n", trim_code=4)


def fake_ngspice(log_text):
    def run(deck, long=False):
        (deck.parent / "run.log").write_text(log_text)
    return run


@pytest.mark.parametrize("log_text, code", [("offset_trimmed_mv = 0.4\ntrim_code = -7\n", -7),
                                            ("trim_code = 12\ndelay_ns = 1.2\n", 12)])
def test_trim_search_reads_its_code(tmp_path, monkeypatch, log_text, code):
    monkeypatch.setattr(conversion, "run_ngspice", fake_ngspice(log_text))
    assert conversion.search_trim(tmp_path / "trim", "h.spice", "n.spice") == code
    deck = (tmp_path / "trim" / "run.sp").read_text()
    assert deck.splitlines()[1:3] == [".include h.spice", ".include n.spice"]


@pytest.mark.parametrize("log_text", ["", "trim_code = \n", "trim_code = 3\ntrim_code = 4\n",
                                      "trim_code = 2.5\n"])
def test_trim_search_without_one_code_fails(tmp_path, monkeypatch, log_text):
    monkeypatch.setattr(conversion, "run_ngspice", fake_ngspice(log_text))
    with pytest.raises(conversion.ConversionError):
        conversion.search_trim(tmp_path / "trim", "h", "n")


def test_trim_deck_runs_the_comparator_inside_the_front_end():
    text = conversion.trim_deck("h.spice", "n.spice")
    assert "tyrlux_afe" in text and "tyrlux_comparator\n" not in text.split(".control")[0]
    assert "xdut." not in text and "v(xa.xcomparator.rn)" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith(("Bip ", "Bin "))] == \
        ["xa.out_p", "xa.out_n"]
    assert "while pass < 1" in text and "while point < 0" in text


def test_trim_deck_without_its_device_fails(tmp_path, monkeypatch):
    bench = tmp_path / "comparator.sp"
    bench.write_text("* comparator\nBip ip_src 0 V = 1\nBin in_src 0 V = 1\n.end\n")
    monkeypatch.setattr(conversion, "TRIM_DECK", bench)
    with pytest.raises(conversion.ConversionError):
        conversion.trim_deck("h", "n")


def test_core_slots_limit_concurrent_runs(tmp_path):
    import threading

    from tyrlux import conversion

    inside, most = [0], [0]
    changed = threading.Condition()
    release = threading.Event()

    def job():
        with conversion.core_slot(tmp_path, count=2):
            with changed:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
                changed.notify_all()
            release.wait(30)
            with changed:
                inside[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(4)]
    for thread in threads:
        thread.start()
    with changed:
        assert changed.wait_for(lambda: inside[0] == 2, timeout=30)
    assert most[0] == 2
    release.set()
    for thread in threads:
        thread.join(30)
    assert most[0] == 2 and inside[0] == 0


def test_waiting_run_takes_whichever_slot_frees(tmp_path):
    import fcntl
    import threading

    from tyrlux import conversion

    for freed in (0, 1):
        holders = [open(tmp_path / f"short{slot}.lock", "w") for slot in (0, 1)]
        for holder in holders:
            fcntl.flock(holder, fcntl.LOCK_EX)
        entered = threading.Event()

        def job():
            with conversion.core_slot(tmp_path, count=2):
                entered.set()

        thread = threading.Thread(target=job)
        thread.start()
        assert not entered.wait(1.5)
        holders[freed].close()
        assert entered.wait(10)
        thread.join(10)
        holders[1 - freed].close()


def test_short_runs_never_hold_back_a_long_one(tmp_path):
    import fcntl

    from tyrlux import conversion

    holders = [open(tmp_path / f"short{slot}.lock", "w") for slot in (0, 1)]
    for holder in holders:
        fcntl.flock(holder, fcntl.LOCK_EX)
    with conversion.core_slot(tmp_path, count=1, long=True):
        pass
    for holder in holders:
        holder.close()
