# RTL gear against the law stand-in

import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import law  # noqa: E402
from model.cocotb_loop import build, rtl_folder, run_case  # noqa: E402

DECISIONS = 240
FLOOR, CEILING, KICK, KICK_UNITS = 3, 4, 5, 15


def decisions(seed, count=DECISIONS):
    """Runs of early and late decisions in pairs of equal length, so the word wanders little."""
    generator = random.Random(seed)
    values = []
    while len(values) < count:
        run = generator.choice([1, 1, 1, 2, 2, 3, 4, 6, 8, 9, 11])
        side = generator.random() < 0.5
        values += [int(side)] * run + [int(not side)] * run
    return values[:count]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("law")
    rtl = rtl_folder()
    build(rtl, folder / "sim_build")
    return rtl, folder


def run_scripted(image, name, writes, seed):
    rtl, folder = image
    events = [{"cycle": 1 + index, "write": list(write)} for index, write in enumerate(writes)]
    enable = 1 + len(writes)
    events.append({"cycle": enable, "en": 1})
    events += [{"cycle": enable + 1, "read": address} for address in (FLOOR, CEILING, KICK, KICK_UNITS)]
    script = decisions(seed)
    case = dict(name=name, corner="tt", seed=seed, ratio=8, cycles=enable + 160 + DECISIONS,
                events=events, tracking_early=script)
    trace, cpu, error = run_case(case, rtl, folder / "sim_build", folder / name)
    print(f"law against RTL, {name}: {cpu:.1f} s CPU")
    assert error is None, error
    assert not trace["faults"], trace["faults"][:3]
    return trace, script


def compare(trace, script, settings=None):
    """Cycles where the RTL's fine-2 count and kick weight match the stand-in fed the same decisions."""
    read = {address: value for _, address, value in trace["reads"]}
    settings = settings or law.Settings(floor=read[FLOOR], ceiling=read[CEILING], kick_ceiling=read[KICK],
                                        kick_per_code=read[KICK_UNITS])
    gear = law.Gear(settings)

    # Load the stand-in with the search's code, which the fine-2 port shows until the gear loads
    # on the falling edge before track rises
    start = trace["track"].index(1)
    gear.load(trace["fine2"][start - 2])
    assert (trace["fine2"][start - 1], trace["kick_weight"][start - 1]) == (gear.fine2(), gear.kick_weight())

    # Compare while the sequencer stays in tracking with the coarse code held
    compared = 0
    for offset, early in enumerate(script):
        cycle = start + offset
        if not trace["track"][cycle] or trace["coarse"][cycle] != trace["coarse"][start]:
            break
        gear.decide(early)
        assert (trace["fine2"][cycle], trace["kick_weight"][cycle]) == (gear.fine2(), gear.kick_weight()), \
            f"decision {offset} (cycle {cycle}), level {gear.level}, word {gear.word / law.ONE:.3f}"
        compared += 1
    return compared, gear


def test_reset_gear_matches_the_law(image):
    trace, script = run_scripted(image, "law_reset", [], seed=11)
    start = trace["track"].index(1)
    assert trace["early"][start:start + DECISIONS] == script
    compared, _ = compare(trace, script)
    print(f"law against RTL at reset values: {compared} decisions compared")
    assert compared >= 150


def test_written_gear_matches_the_law(image):
    writes = [(FLOOR, 1), (CEILING, 5), (KICK, 20), (KICK_UNITS, 8)]
    trace, script = run_scripted(image, "law_written", writes, seed=12)
    settings = {address: value for _, address, value in trace["reads"]}
    assert settings == dict(writes)
    compared, _ = compare(trace, script)
    print(f"law against RTL with floor 1, ceiling 5, kick 20, 8 kick units a code: {compared} decisions compared")
    assert compared >= 150


def test_compare_catches_a_changed_count_or_law(image):
    trace, script = run_scripted(image, "law_check", [], seed=13)
    compared, gear = compare(trace, script)
    assert compared >= 150

    # Move one fine-2 count by a load
    changed = dict(trace, fine2=list(trace["fine2"]))
    changed["fine2"][trace["track"].index(1) + 100] += 1
    with pytest.raises(AssertionError):
        compare(changed, script)

    # Raise the floor by one level
    other = law.Settings(floor=gear.settings.floor + 1, ceiling=gear.settings.ceiling,
                         kick_ceiling=gear.settings.kick_ceiling, kick_per_code=gear.settings.kick_per_code)
    with pytest.raises(AssertionError):
        compare(trace, script, other)
