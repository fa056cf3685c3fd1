import tomllib

import pytest

from ulsca.characterise import MERGED, deciding_states
from conftest import root


def walk(vectors):
    """The moves that a vector sequence makes through the merged prescaler's machine from power-up, refusing an MC
    move from the CLK fall that follows a rise of OUT to the next CLK rise."""
    state, levels, window, made = (0, 0), {"CLK": 0, "MC": 0}, False, set()
    for step, vector in enumerate(vectors):
        words = vector.split()
        if words and words[0] == "?":
            words = words[1:]
        for word in words:
            pin, _, value = word.partition("=")
            if pin not in levels or value not in ("0", "1"):
                raise ValueError(f"step {step}: {word!r} is not CLK or MC at 0 or 1")
            value = int(value)
            if value == levels[pin]:
                continue
            if pin == "MC":
                if window:
                    raise ValueError(f"step {step}: MC moves inside its window in state {state}")
                made.add(("mc", state, levels["CLK"], value))
            elif value:
                made.add(("edge", state, levels["MC"]))
                state, window = MERGED.next_state(state, levels["MC"]), False
            else:
                window = state in deciding_states(MERGED)
            levels[pin] = value
    return made


def wanted():
    found = set()
    for state in MERGED.reachable:
        for mode in (0, 1):
            found |= {("edge", state, mode), ("mc", state, 1, mode)}
            if state not in deciding_states(MERGED):
                found.add(("mc", state, 0, mode))
    return found


def configured():
    config = tomllib.loads((root / "signoff/ulsca.toml").read_text())
    return next(cell for cell in config["cell"] if cell["name"] == "ulsca_div23_merged")["vectors"]


def test_configured_vectors_keep_the_window_and_cover_every_move():
    assert wanted() <= walk(configured())


def test_a_move_inside_the_window_is_refused():
    vectors = ["? CLK=0 MC=0", "CLK=1", "CLK=0", "MC=1"]
    with pytest.raises(ValueError, match="step 3: MC moves inside its window in state \\(0, 1\\)"):
        walk(vectors)
    assert ("mc", (0, 1), 1, 1) in walk(["? CLK=0 MC=0", "CLK=1", "MC=1", "CLK=0"])


def test_a_missing_move_is_seen():
    shortened = configured()[:-2]
    assert not wanted() <= walk(shortened)


def test_a_garbled_vector_is_refused():
    with pytest.raises(ValueError, match="'RST=1' is not CLK or MC"):
        walk(["? CLK=0 MC=0", "RST=1"])
    with pytest.raises(ValueError, match="'CLK=2' is not CLK or MC"):
        walk(["CLK=2"])
