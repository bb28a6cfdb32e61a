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
