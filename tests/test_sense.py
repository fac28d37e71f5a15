import pytest

from girb.sense import SampleError, figures, judge, wrapped

READ = {"bad_presets": 0, "read_ok": 1, "split_mv": 600.0, "common_mv": 1250.0, "se_ns": 1.5}


def test_figures_take_the_printed_values():
    text = "junk line\nsplit_mv = 612.5\nlevel = 1\noffset_mv = -12\n"
    assert figures(text, ["split_mv", "offset_mv"]) == {"split_mv": 612.5, "offset_mv": -12.0}


def test_missing_figure_fails():
    with pytest.raises(SampleError):
        figures("split_mv = 600\n", ["split_mv", "offset_mv"])


def test_garbled_figure_fails():
    with pytest.raises(SampleError):
        figures("split_mv = 6o0\n", ["split_mv"])
    with pytest.raises(SampleError):
        figures("split_mv = nan\n", ["split_mv"])


def test_ratio_keeps_the_sign_of_the_offset():
    assert judge(READ, {"bad_presets": 0, "offset_mv": -30.0})["offset_per_split"] == pytest.approx(-0.05)
    assert judge(READ, {"bad_presets": 0, "offset_mv": 30.0})["offset_per_split"] == pytest.approx(0.05)


def test_ratio_is_left_out_after_a_bad_read_or_preset():
    for read, offset in (({**READ, "read_ok": 0}, {"bad_presets": 0, "offset_mv": 1.0}),
                         (READ, {"bad_presets": 2, "offset_mv": 1.0}),
                         ({**READ, "split_mv": -5.0}, {"bad_presets": 0, "offset_mv": 1.0})):
        result = judge(read, offset)
        assert "offset_per_split" not in result
        assert result["sample_ok"] == 0


def test_wrapped_deck_keeps_the_title_first():
    text = wrapped("title line\nbody\n", "/h.spice", "/n.spice", [("common_mv", 1250.0)])
    assert text.split("\n")[:4] == ["title line", ".include /h.spice", ".include /n.spice", ".param common_mv=1250"]
