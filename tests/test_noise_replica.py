import re

import pytest

from giebel.cases import ROOT

LATCH = ROOT / "circuits" / "sar_latch.spice"
BENCH = ROOT / "benches" / "noise.sp"
PAIRS = {"xreplicap": "xinputp", "xreplican": "xinputn"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def statements(text):
    """Words of every statement, continuation lines joined and '$' comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    result = []
    for line in joined.splitlines():
        words = line.split()
        if "$" in words:
            words = words[:words.index("$")]
        if words and not words[0].startswith("*"):
            result.append(words)
    return result


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(f"{word} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(words):
    """(four terminals, model, sizes) of a MOS instance."""
    sizes = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words[6:])}
    return words[1:5], words[5].lower(), sizes


def latch(text):
    """Ports and MOS instances of sar_latch."""
    lines = statements(text)
    start = next(index for index, words in enumerate(lines) if words[:2] == [".subckt", "sar_latch"])
    end = next(index for index in range(start, len(lines)) if lines[index][0].lower() == ".ends")
    return lines[start][2:], {words[0].lower(): device(words) for words in lines[start + 1:end]}


def bench(text):
    """Instances of the deck, and the net each unity voltage copy follows, by the copy's net."""
    lines = statements(text)
    instances = {words[0].lower(): words for words in lines if words[0].lower().startswith("x")}
    copies = {words[1]: words[3] for words in lines
              if words[0].lower().startswith("e") and len(words) == 6 and words[2] == "0"
              and words[4] == "0" and number(words[5]) == 1}
    return instances, copies


def differences(latch_text, bench_text):
    """Every way the bench's replicas differ from the latch's input devices."""
    ports, devices = latch(latch_text)
    instances, copies = bench(bench_text)
    if "xlatch" not in instances:
        return ["no xlatch in the bench"]
    outside = dict(zip(ports, instances["xlatch"][1:1 + len(ports)]))
    found = []
    for replica, original in PAIRS.items():
        if original not in devices or replica not in instances:
            found.append(f"{original} in sar_latch or {replica} in the bench is missing")
            continue
        terminals, model, sizes = devices[original]
        replica_terminals, replica_model, replica_sizes = device(instances[replica])
        if replica_model != model:
            found.append(f"{replica} is a {replica_model}, {original} a {model}")
        if replica_sizes.keys() != sizes.keys() or \
                any(abs(replica_sizes[key] - sizes[key]) > 1e-9 * abs(sizes[key]) for key in sizes):
            found.append(f"{replica} has {replica_sizes}, {original} has {sizes}")
        seen = [copies.get(net, net) for net in replica_terminals]
        wanted = [outside.get(net, f"xlatch.{net}") for net in terminals]
        if seen != wanted:
            found.append(f"{replica} follows {seen}, {original} sits on {wanted}")
    return found


def test_replicas_copy_the_latch_input_devices():
    assert differences(LATCH.read_text(), BENCH.read_text()) == []


@pytest.mark.parametrize("old, new", [
    ("xinputp midp inp tail vss sg13_lv_nmos w=4u", "xinputp midp inp tail vss sg13_lv_nmos w=5u"),
    ("xinputn midn inn tail vss sg13_lv_nmos w=4u l=1u", "xinputn midn inn tail vss sg13_lv_nmos w=4u l=1.2u"),
    ("xinputn midn inn tail vss sg13_lv_nmos", "xinputn midn inn tail vss sg13_lv_pmos"),
    ("xinputp midp inp tail vss", "xinputp midp inp tailp vss"),
])
def test_a_changed_latch_input_is_caught(old, new):
    text = LATCH.read_text()
    assert text.count(old) == 1
    assert differences(text.replace(old, new), BENCH.read_text())


@pytest.mark.parametrize("old, new", [
    ("edrainp replica_drainp 0 xlatch.midp 0 1", "edrainp replica_drainp 0 xlatch.midn 0 1"),
    ("egaten replica_gaten 0 pren 0 1", "egaten replica_gaten 0 prep 0 1"),
    ("ad=1.36p ps=8.68u pd=8.68u $ sizes copied from xinputn", "ad=1.36p ps=8.68u pd=8.7u $ sizes copied from xinputn"),
])
def test_a_changed_replica_is_caught(old, new):
    text = BENCH.read_text()
    assert text.count(old) == 1
    assert differences(LATCH.read_text(), text.replace(old, new))
