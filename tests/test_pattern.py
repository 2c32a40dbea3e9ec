import numpy as np
import pytest

from wolcellkit.measure import pattern
from wolcellkit.measure.pattern import PatternError, Timing, bit, count, initial, schedule, states

VDD = 1.2
TIMING = Timing(start=0.5e-9, period=2e-9, before=20e-12)
CYCLES = schedule()
START = initial(CYCLES)
STEP = 50e-12


def names():
    return ["time"] + [pattern.dout(c) for c in range(8)] + [pattern.q(r, c) for r in range(8) for c in range(8)]


def clean_run(cycles=CYCLES, start=START):
    """Waves of a block that works: each cell takes its word at the middle of its write cycle, and
    DOUT takes the read row at the middle of the read cycle and holds it."""
    time = np.arange(0, TIMING.edge(len(cycles)) + STEP / 2, STEP)
    expected = states(cycles, start)
    index = np.floor((time - TIMING.start) / TIMING.period).astype(int)
    middle = time - TIMING.start - index * TIMING.period > TIMING.period / 2
    done = np.where(middle, index, index - 1)

    # the state and the last read word after each cycle, with the start as cycle -1
    after = [start] + expected
    read = [(0,) * 8]
    for cycle in cycles:
        read.append(expected[cycle.index][cycle.row] if not cycle.write else read[-1])
    table = {"time": time}
    for r in range(8):
        for c in range(8):
            table[pattern.q(r, c)] = np.array([state[r][c] for state in after])[done + 1] * VDD
    for c in range(8):
        table[pattern.dout(c)] = np.array([word[c] for word in read])[done + 1] * VDD
    return table


def write(path, table, columns=None):
    columns = columns or names()
    rows = np.column_stack([table[name] for name in columns])
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")
    return path


def set_between(table, name, first, last, value):
    inside = (table["time"] >= first) & (table["time"] <= last)
    table[name][inside] = value


# the cycles

def test_schedule_writes_the_checkerboard_then_reads_then_the_inverse():
    assert len(CYCLES) == 32
    assert [c.write for c in CYCLES] == [True] * 8 + [False] * 8 + [True] * 8 + [False] * 8
    assert [c.row for c in CYCLES] == list(range(8)) * 4
    assert CYCLES[0].word == (0, 1, 0, 1, 0, 1, 0, 1)
    assert CYCLES[1].word == (1, 0, 1, 0, 1, 0, 1, 0)
    assert CYCLES[16].word == (1, 0, 1, 0, 1, 0, 1, 0)


def test_every_first_write_flips_every_cell():
    for cycle in CYCLES[:8]:
        assert all(old != new for old, new in zip(START[cycle.row], cycle.word))


def test_sample_lies_just_before_the_next_edge():
    assert TIMING.sample(8) == pytest.approx(0.5e-9 + 9 * 2e-9 - 20e-12)


# counting

def test_clean_run_counts_nothing(tmp_path):
    found = count(write(tmp_path / "run.dat", clean_run()), CYCLES, TIMING, VDD)
    assert (found.errors, len(found.predicted), len(found.stored)) == (0, 0, 0)
    assert found.agree()


def test_one_bit_read_wrong(tmp_path):
    table = clean_run()
    set_between(table, pattern.dout(3), TIMING.edge(12) + 1e-9, TIMING.edge(13), 0.0)
    found = count(write(tmp_path / "run.dat", table), CYCLES, TIMING, VDD)
    assert found.errors == 1
    miss = found.reads[0]
    assert (miss.cycle, miss.row, miss.column, miss.expected) == (12, 4, 3, 1)
    assert not found.predicted and not found.stored
    assert not found.agree()


def test_failed_write_is_read_wrong_and_predicted(tmp_path):
    # row 2 column 5 keeps its starting 0 through its first write; its read in cycle 10 returns 0
    table = clean_run()
    set_between(table, pattern.q(2, 5), 0, TIMING.edge(18) + 1.5e-9, 0.0)
    set_between(table, pattern.dout(5), TIMING.edge(10) + 1.5e-9, TIMING.edge(11), 0.0)
    found = count(write(tmp_path / "run.dat", table), CYCLES, TIMING, VDD)
    assert found.errors == 1 and len(found.predicted) == 1
    assert found.agree()
    # wrong at the end of cycles 2 to 17; cycle 18 writes it 0
    assert [m.cycle for m in found.stored] == list(range(2, 18))
    assert {(m.row, m.column) for m in found.stored} == {(2, 5)}


def test_disturbed_cell_outside_the_written_row_is_stored_wrong(tmp_path):
    table = clean_run()
    set_between(table, pattern.q(0, 0), TIMING.edge(4) + 1e-9, TIMING.edge(5), VDD)
    found = count(write(tmp_path / "run.dat", table), CYCLES, TIMING, VDD)
    assert [(m.cycle, m.row, m.column) for m in found.stored] == [(4, 0, 0)]
    assert found.errors == 0


def test_cell_flipped_by_the_last_read_is_stored_wrong(tmp_path):
    # cycle 31 reads row 7 right, but column 2 flips before the cycle ends; no write follows
    table = clean_run()
    set_between(table, pattern.q(7, 2), TIMING.edge(31) + 1.5e-9, TIMING.edge(32), VDD)
    found = count(write(tmp_path / "run.dat", table), CYCLES, TIMING, VDD)
    assert found.errors == 0 and not found.predicted
    assert [(m.cycle, m.row, m.column) for m in found.stored] == [(31, 7, 2)]


def test_cell_flipped_by_a_read_is_predicted_wrong_on_the_next_read(tmp_path):
    # write row 0, then read it twice; the first read returns the word and flips column 0, and the
    # second returns the flipped bit
    cycles = [pattern.Cycle(0, True, 0, pattern.checkerboard(0)), pattern.Cycle(1, False, 0, None),
              pattern.Cycle(2, False, 0, None)]
    table = clean_run(cycles)
    set_between(table, pattern.q(0, 0), TIMING.edge(1) + 1.5e-9, TIMING.edge(3), VDD)
    set_between(table, pattern.dout(0), TIMING.edge(2) + 1.5e-9, TIMING.edge(3), VDD)
    found = count(write(tmp_path / "run.dat", table), cycles, TIMING, VDD, START)
    assert [(m.cycle, m.column) for m in found.reads] == [(2, 0)]
    assert [(m.cycle, m.column) for m in found.predicted] == [(2, 0)]
    assert [m.cycle for m in found.stored] == [1, 2]
    assert found.agree()


@pytest.mark.parametrize("level, expected, wrong", [
    (pattern.HIGH * VDD + 1e-3, 1, False), (pattern.HIGH * VDD - 1e-3, 1, True),
    (pattern.LOW * VDD - 1e-3, 0, False), (pattern.LOW * VDD + 1e-3, 0, True),
])
def test_levels_just_past_each_limit(tmp_path, level, expected, wrong):
    # cycle 8 reads row 0, whose column 0 holds 0 and column 1 holds 1
    table = clean_run()
    column = 1 if expected else 0
    set_between(table, pattern.dout(column), TIMING.edge(8) + 1.5e-9, TIMING.edge(9), level)
    found = count(write(tmp_path / "run.dat", table), CYCLES, TIMING, VDD)
    assert found.errors == int(wrong)


@pytest.mark.parametrize("level, value", [(0.97, 1), (0.95, None), (0.25, None), (0.23, 0), (1.3, 1), (-0.1, 0)])
def test_bit_from_a_level(level, value):
    assert bit(level, VDD) == value


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(PatternError, match="no waveform file"):
        count(tmp_path / "absent.dat", CYCLES, TIMING, VDD)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "run.dat", clean_run())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PatternError, match="table of numbers"):
        count(path, CYCLES, TIMING, VDD)


def test_file_cut_inside_a_line_fails(tmp_path):
    path = write(tmp_path / "run.dat", clean_run())
    text = path.read_text()
    path.write_text(text[:len(text) - 300])
    with pytest.raises(PatternError):
        count(path, CYCLES, TIMING, VDD)


def test_file_cut_before_the_last_sample_fails(tmp_path):
    table = clean_run()
    keep = table["time"] < TIMING.sample(31) - STEP
    path = write(tmp_path / "run.dat", {name: values[keep] for name, values in table.items()})
    with pytest.raises(PatternError, match="outside the waveform"):
        count(path, CYCLES, TIMING, VDD)


def test_file_that_starts_after_the_first_sample_fails(tmp_path):
    table = clean_run()
    keep = table["time"] > TIMING.sample(0) + STEP
    path = write(tmp_path / "run.dat", {name: values[keep] for name, values in table.items()})
    with pytest.raises(PatternError, match="outside the waveform"):
        count(path, CYCLES, TIMING, VDD)


def test_sample_time_outside_the_run_fails(tmp_path):
    path = write(tmp_path / "run.dat", clean_run())
    late = Timing(TIMING.start, TIMING.period * 1.01, TIMING.before)
    with pytest.raises(PatternError, match="outside the waveform"):
        count(path, CYCLES, late, VDD)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "run.dat", clean_run(), [name for name in names() if name != pattern.q(7, 7)])
    with pytest.raises(PatternError, match="no column q_r7c7"):
        count(path, CYCLES, TIMING, VDD)


def test_header_without_time_fails(tmp_path):
    path = write(tmp_path / "run.dat", clean_run())
    text = path.read_text()
    path.write_text(text.replace("time", "when", 1))
    with pytest.raises(PatternError, match="header"):
        count(path, CYCLES, TIMING, VDD)


def test_no_cycles_fails(tmp_path):
    with pytest.raises(PatternError, match="no cycles"):
        count(write(tmp_path / "run.dat", clean_run()), [], TIMING, VDD)


def test_word_that_does_not_fit_its_row_fails():
    with pytest.raises(PatternError, match="does not fit"):
        states([pattern.Cycle(0, True, 8, (0,) * 8)], START)


def test_timepoints_are_the_rows_of_the_file(tmp_path):
    table = clean_run()
    assert pattern.timepoints(write(tmp_path / "run.dat", table)) == len(table["time"])
