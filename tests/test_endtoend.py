# ==============================================================================
# test_endtoend.py  frame, code and DC figures of the end-to-end run
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import endtoend  # noqa: E402
import endtoend_post as post  # noqa: E402
import waveform  # noqa: E402

VDD = 1.8
PERIOD = 25e-9
FIRST_EDGE = 10e-9
STEP = 0.25e-9
CODES = [0, 3, 5, 7, 9, 12, 15]
FLIPS = [0, 3, 5, 7, 9, 12, post.NEVER]
FLAGS = [1, 0, 0, 0, 0, 0, 1]
WINDOW_EDGE = 150
WINDOW_CODES = 8
FRAME_TEXT = "00001 00110 01010 01110 10010 11000 11111"


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
# Clock edges at FIRST_EDGE + k PERIOD, TEST high from edge 0.75 to 137.75,
# so edge 1 is the first to see it, and the controller's events at the edges
# that its sequence gives: step s of the search applies its code at edge
# 35 + 4 s, the start bit follows edge 100 and DONE edge 136.

def params():
    return {"vdd": VDD, "dc_input": 0.25, "tcycle": PERIOD, "ncodes": WINDOW_CODES,
            "t_sample": FIRST_EDGE + WINDOW_EDGE * PERIOD - 0.5e-9}


def edge(index):
    return FIRST_EDGE + index * PERIOD


def level(time, spans):
    """VDD inside each (start, stop) span, 0 elsewhere."""
    values = np.zeros_like(time)
    for start, stop in spans:
        values[(time >= start) & (time < stop)] = VDD
    return values


def frame_bits(codes, flags, code_order=None):
    bits = []
    for code, flag in zip(codes, flags):
        order = code_order or [3, 2, 1, 0]
        bits += [(code >> bit) & 1 for bit in order] + [flag]
    return bits


def make_table(codes=CODES, flips=FLIPS, frame=None, done_edge=136, window_codes=None,
               stop_edge=WINDOW_EDGE + WINDOW_CODES + 1, ones=4):
    time = np.arange(0.0, edge(stop_edge), STEP)
    after = 1e-9
    table = {"time": time}

    table["v(clk)"] = level(time, [(edge(k), edge(k) + PERIOD / 2) for k in range(stop_edge + 1)])
    table["v(test)"] = level(time, [(edge(0.75), edge(137.75))])

    for k, flip in enumerate(flips):
        spans = [] if flip == post.NEVER else [(edge(35 + 4 * flip) + after, edge(140))]
        table[f"v(cmp{k})"] = level(time, spans)

    bits = frame_bits(codes, FLAGS) if frame is None else frame
    spans = [(edge(100) + after, edge(101) + after)]
    spans += [(edge(101 + j) + after, edge(102 + j) + after) for j, bit in enumerate(bits) if bit]
    table["v(sout)"] = level(time, spans)
    table["v(done)"] = level(time, [] if done_edge is None else [(edge(done_edge) + after, edge(140))])

    handed = codes if window_codes is None else window_codes
    for k in range(post.COMPARATORS):
        for bit in range(post.CODE_BITS):
            spans = []
            if (codes[k] >> bit) & 1:
                spans.append((0.0, edge(140)))
            if (handed[k] >> bit) & 1:
                spans.append((edge(140), edge(stop_edge + 1)))
            table[f"v(trim{4 * k + bit})"] = level(time, spans)

    for bit in range(7):
        table[f"v(dout{bit})"] = np.full_like(time, VDD if bit < ones else 0.0)
    return table


def as_text(table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n"


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def test_known_frame_decodes_to_its_codes_and_flags():
    bits = [int(bit) for bit in FRAME_TEXT.replace(" ", "")]
    codes, flags = post.decode_frame(bits)
    assert list(codes) == CODES
    assert list(flags) == FLAGS
    assert list(post.pack_frame(CODES, FLAGS)) == bits


def test_frame_decode_fails_on_a_short_or_garbled_frame():
    bits = [int(bit) for bit in FRAME_TEXT.replace(" ", "")]
    with pytest.raises(waveform.BenchError):
        post.decode_frame(bits[:-1])
    with pytest.raises(waveform.BenchError):
        post.decode_frame(bits[:-1] + [2])


def test_clean_run_gives_no_errors():
    results = post.figures(make_table(), params())
    assert results["frame_errors"] == 0
    assert results["code_errors"] == 0
    assert results["flags"] == 2
    assert results["handback_errors"] == 0
    assert results["mean_code"] == pytest.approx(1 / 7)
    assert results["error_pct"] == pytest.approx(100 * (0.25 - 1 / 7))


def test_frame_read_from_sout_matches_the_known_frame():
    table = make_table()
    bits = post.read_frame(table, VDD, post.first_rise(table, "v(done)", VDD))
    assert "".join(str(bit) for bit in bits) == FRAME_TEXT.replace(" ", "")


def test_swapped_bit_order_is_caught():
    swapped = frame_bits(CODES, FLAGS, code_order=[0, 1, 2, 3])
    results = post.figures(make_table(frame=swapped), params())
    # 3, 5, 12 turn over in all four bits, 7 in two; 0, 9 and 15 read the same
    assert results["frame_errors"] == 14
    assert results["code_errors"] == 0


def test_comparators_in_reverse_order_are_caught():
    reverse = frame_bits(CODES[::-1], FLAGS[::-1])
    assert post.figures(make_table(frame=reverse), params())["frame_errors"] > 0


def test_wrong_flag_is_caught():
    wrong = frame_bits(CODES, [0, 0, 0, 1, 0, 0, 1])
    results = post.figures(make_table(frame=wrong), params())
    assert results["frame_errors"] == 2
    assert results["flags"] == 2


def test_first_flip_one_step_off_is_caught_either_way():
    late = list(FLIPS)
    late[3] = FLIPS[3] + 1
    assert post.figures(make_table(flips=late), params())["code_errors"] == 1
    early = list(FLIPS)
    early[4] = FLIPS[4] - 1
    assert post.figures(make_table(flips=early), params())["code_errors"] == 1


def test_first_flip_is_the_first_high_read():
    reads = np.zeros((post.STEPS, post.COMPARATORS), dtype=int)
    reads[[2, 4, 5], 0] = 1
    reads[[4, 2], 1] = 1
    reads[0, 2] = 1
    reads[15, 3] = 1
    flips = post.first_flips(reads)
    assert list(flips) == [2, 2, 0, 15, post.NEVER, post.NEVER, post.NEVER]
    codes, flags = post.expected_results(flips)
    assert list(codes) == [2, 2, 0, 15, 15, 15, 15]
    assert list(flags) == [0, 0, 1, 0, 1, 1, 1]


def test_codes_handed_back_wrongly_are_counted():
    handed = list(CODES)
    handed[2] = 2          # 5 -> 2, three bits
    results = post.figures(make_table(window_codes=handed), params())
    assert results["handback_errors"] == 3
    assert results["frame_errors"] == 0


# ------------------------------------------------------------------------------
# Events never seen
# ------------------------------------------------------------------------------

def test_done_never_rising_prints_failing_numbers():
    results = post.figures(make_table(done_edge=None), params())
    assert results["frame_errors"] == post.FRAME_BITS
    assert results["code_errors"] == post.COMPARATORS
    assert results["flags"] == post.COMPARATORS
    assert results["handback_errors"] == post.TRIM_PINS


def test_frame_cut_short_by_done_prints_failing_numbers():
    results = post.figures(make_table(done_edge=120), params())
    assert results["frame_errors"] == post.FRAME_BITS
    assert results["flags"] == post.COMPARATORS


def test_window_not_reached_prints_failing_error():
    results = post.figures(make_table(stop_edge=WINDOW_EDGE + 4), params())
    assert results["error_pct"] == 100
    assert "mean_code" not in results
    assert results["frame_errors"] == 0


def test_record_ending_in_the_search_prints_failing_numbers():
    results = post.figures(make_table(stop_edge=80, done_edge=None), params())
    assert results["code_errors"] == post.COMPARATORS
    assert results["error_pct"] == 100


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_column_fails():
    table = make_table()
    del table["v(cmp3)"]
    with pytest.raises(waveform.BenchError):
        post.figures(table, params())


def test_test_that_never_rises_fails():
    table = make_table()
    table["v(test)"] = np.zeros_like(table["time"])
    with pytest.raises(waveform.BenchError):
        post.figures(table, params())


def run_main(folder, monkeypatch, data=None):
    deck = "\n".join(f".param {name}={value:.9g}" for name, value in params().items() if name != "vdd")
    (folder / post.DECK_FILE).write_text("end-to-end test deck\n" + deck + "\n")
    if data is not None:
        (folder / post.DATA_FILE).write_text(data)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return post.main()


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    table = make_table()
    table = {name: values[::4] for name, values in table.items()}
    assert run_main(tmp_path, monkeypatch, as_text(table)) == 0
    printed = capsys.readouterr().out
    assert "frame_errors = 0\n" in printed
    assert "code_errors = 0\n" in printed


def test_main_fails_on_a_missing_or_garbled_table(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch) == 1
    garbled = (ROOT / "tests" / "cases" / "endtoend_garbled.dat").read_text()
    assert run_main(tmp_path, monkeypatch, garbled) == 1


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

HEADER = """* tt mismatch_seed=1
.param MC_MM_SWITCH=0
.include models_fet.spice
.option seed=1 
.temp 27
"""


def test_header_takes_the_rows_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_SEED": "", "SIGNOFF_MISMATCH_SEED": "3"}
    text = Path(endtoend.run_header(environment, str(tmp_path))).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=3\n" in text
    assert ".option seed=1" not in text and "MC_MM_SWITCH=0" not in text
    assert ".include models_fet.spice\n" in text
    environment["SIGNOFF_MISMATCH_SEED"] = "2.0"
    assert ".option seed=2\n" in Path(endtoend.run_header(environment, str(tmp_path))).read_text()


def test_header_is_signoffs_own_without_a_row_seed_or_under_samples(tmp_path):
    header = str(tmp_path / "header.spice")
    assert endtoend.run_header({"SIGNOFF_HEADER": header}, str(tmp_path)) == header
    sampled = {"SIGNOFF_HEADER": header, "SIGNOFF_SEED": "2", "SIGNOFF_MISMATCH_SEED": "3"}
    assert endtoend.run_header(sampled, str(tmp_path)) == header


def test_header_fails_on_a_garbled_seed_or_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for seed in ("one", "2.5", "0"):
        with pytest.raises(endtoend.blocks.BlockError):
            endtoend.run_header({"SIGNOFF_HEADER": str(header), "SIGNOFF_MISMATCH_SEED": seed}, str(tmp_path))
    header.write_text(HEADER.replace(".option seed=1 \n", ""))
    with pytest.raises(endtoend.blocks.BlockError):
        endtoend.run_header({"SIGNOFF_HEADER": str(header), "SIGNOFF_MISMATCH_SEED": "3"}, str(tmp_path))


def test_deck_fills_every_path():
    text = endtoend.deck("/h/header.spice", "/h/cells.spice", "/h/logic.vvp")
    assert "@" not in text
    assert ".include /h/header.spice\n.include /h/cells.spice" in text
    assert 'sim_args=["/h/logic.vvp"]' in text
    assert "set xtrtol=7" in text
