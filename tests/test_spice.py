import pytest

from spotsigma import spice

LINE = '.model sequencer d_cosim simulation="ivlng" sim_args=["{path}" "+mode=0" "+half=96"]\n'


def test_program_is_linked_under_a_lower_case_name(tmp_path):
    program = tmp_path / "Build" / "RTL" / "Cosim_Ctrl.vvp"
    program.parent.mkdir(parents=True)
    program.write_text("program\n")
    folder = tmp_path / "Run"
    folder.mkdir()

    deck = spice.link_programs(LINE.format(path=program), folder)

    assert 'sim_args=["./cosim_ctrl.vvp" "+mode=0" "+half=96"]' in deck
    assert deck == deck.lower()
    assert (folder / "cosim_ctrl.vvp").resolve() == program.resolve()


def test_relinking_replaces_an_old_link(tmp_path):
    for name in ("old", "new"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "cosim.vvp").write_text(f"{name}\n")
    folder = tmp_path / "run"
    folder.mkdir()

    spice.link_programs(LINE.format(path=tmp_path / "old" / "cosim.vvp"), folder)
    spice.link_programs(LINE.format(path=tmp_path / "new" / "cosim.vvp"), folder)

    assert (folder / "cosim.vvp").read_text() == "new\n"


def test_missing_program_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.link_programs(LINE.format(path=tmp_path / "absent.vvp"), tmp_path)


def test_deck_without_a_program_is_unchanged(tmp_path):
    deck = ".include /Some/Path/cells.spice\n.tran 1n 10u\n"
    assert spice.link_programs(deck, tmp_path) == deck


@pytest.mark.parametrize("deck, stop", [("monitor.sp", "109u"), ("mean192.sp", "237u")])
def test_whole_circuit_decks_run_at_each_maximum_step(deck, stop):
    body = spice.bench_body(spice.ROOT / "benches" / deck)
    variants = spice.max_step_variants(body)
    assert len(variants) == len(spice.MAX_STEPS)
    for step, variant in zip(spice.MAX_STEPS, variants):
        assert f"\ntran 5n {stop} 0 {step}\n" in variant
        assert variant.replace(f"tran 5n {stop} 0 {step}", "") == body.replace(f"tran 5n {stop} 0 20n", "")


@pytest.mark.parametrize("body", ["* no run\n.end\n", "tran 5n 1u 0 20n\ntran 5n 2u 0 20n\n",
                                  "tran 5n 1u 0 10n\n", "tran 5n 1u\n"])
def test_a_deck_whose_tran_line_is_not_the_expected_one_fails(body):
    with pytest.raises(spice.SpiceError, match="tran line"):
        spice.max_step_variants(body)


def test_a_first_run_that_ends_is_not_repeated(monkeypatch, tmp_path):
    calls = []

    def run(deck, folder, name):
        calls.append(name)
        return {"deck": float(deck)}
    monkeypatch.setattr(spice, "run", run)
    assert spice.run_first(["1", "2"], tmp_path, "bench") == ({"deck": 1.0}, 0)
    assert calls == ["bench"]
