import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cmfb  # noqa: E402
import corner  # noqa: E402
import loops  # noqa: E402


# operating-point seed

def test_lean_seed_keeps_the_filter_nets_only():
    kept = [".nodeset v(vcm)=4.4e-01", ".nodeset v(n1p_sense)=4.5e-01", ".nodeset v(xgm_in.srcp)=7.1e-01",
            ".nodeset v(xgyr_a.cmc_back)=2.8e-01", ".nodeset v(xgm_in.srcp_a)=4.4e-01",
            ".nodeset v(xcm_in.diode_b)=2e-01"]
    dropped = [".nodeset v(xgm_in.rd7)=6.1e-01", ".nodeset v(xgm_in.rd_a3)=6.0e-01",
               ".nodeset v(xgm_in.rd_bb12)=6.0e-01", ".nodeset v(xgm_in.rd_b19)=6.0e-01",
               ".nodeset v(xgyr_a.net_3_46_21_22)=4.4e-01", ".nodeset v(xgm_in.xrd1.n1)=7e-01",
               ".nodeset v(xgyr_b.x35.dt)=1.2e+00"]
    seed = "\n".join(kept[:3] + dropped[:4] + kept[3:] + dropped[4:])
    assert corner.lean_seed(seed).splitlines() == kept


def test_lean_seed_keeps_a_net_that_only_ends_like_a_chain():
    seed = ".nodeset v(xtrim.ord1)=1\n.nodeset v(card7)=2"
    assert corner.lean_seed(seed) == seed


@pytest.mark.parametrize("seed", ["", ".nodeset v(xgm_in.rd3)=1", "v(vcm)=0.44", ".nodeset v(vcm) 0.44"])
def test_lean_seed_refuses_garbled_or_empty_seeds(seed):
    with pytest.raises(RuntimeError):
        corner.lean_seed(seed)


# loop breaks

def sense_inputs(lines):
    """(plus, minus) of every cmfb sense pair and gyrator sense pin pair in patgyr's body."""
    found = []
    for line in lines:
        fields = line.split()
        model = [field for field in fields if "=" not in field][-1] if fields else ""
        if model == "cmfb":
            found.append((fields[1], fields[2]))
        if model == "gyrator":
            found += [(fields[5], fields[6]), (fields[7], fields[8])]
    return found


def test_every_node_broken_at_once():
    ports, lines, broken = loops.broken_filter(*cmfb.NODES.values())
    assert broken == {("n1p", "n1n"): 3, ("n2p", "n2n"): 2, ("outp", "outn"): 2}
    nets = [net for pair in cmfb.NODES.values() for net in pair]
    for pair in sense_inputs(lines):
        assert all(end.endswith("_sense") for end in pair), pair
    for net in nets:
        assert f"rbreak_{net} {net} {net}_sense 1g" in lines
        assert f"cbreak_{net} {net}_sense inj 1" in lines
    assert lines[-1] == loops.BREAK_OPTIONS


def test_one_node_broken_leaves_the_others_on_their_nodes():
    _, lines, broken = loops.broken_filter(cmfb.NODES["mid"])
    assert broken == {("n2p", "n2n"): 2}
    senses = sense_inputs(lines)
    assert sum(pair[0].endswith("_sense") for pair in senses) == 2
    assert not any(line.startswith(("rbreak_n1p", "rbreak_outp")) for line in lines)


def test_a_node_without_a_loop_fails():
    with pytest.raises(RuntimeError, match="no common-mode loop"):
        loops.broken_filter(cmfb.NODES["in"], ("vdd", "vss"))


# sweeps of one code's deck

def test_each_sweep_opens_one_node_and_closes_the_others():
    control = cmfb.sweep_control("cm_16")
    assert control[0] == ".control" and control[-1] == ".endc"
    sweeps = [index for index, line in enumerate(control) if line.startswith("ac ")]
    assert len(sweeps) == len(cmfb.NODES)
    start = 1
    for sweep, (node, nets) in zip(sweeps, cmfb.NODES.items()):
        steps = dict(re.fullmatch(r"alter @(\w+)\[\w+\] = (\S+)", line).groups() for line in control[start:sweep])
        for other, other_nets in cmfb.NODES.items():
            for net in other_nets:
                expected = ("1e9", "1") if other == node else ("1", "0")
                assert (steps[f"rbreak_{net}"], steps[f"cbreak_{net}"]) == expected
        assert control[sweep + 1] == f"let loop = -(v({nets[0]}) + v({nets[1]})) / 2"
        assert control[sweep + 2] == f"wrdata cm_16_{node}.dat loop"
        start = sweep + 3
