# =============================================================================
# test_lump_pex.py  Lumping of small couplings in an extracted netlist
# =============================================================================

import collections

import pytest

from layout import lump_pex

NETLIST = """* known netlist
.subckt blk xp xn vf vss
X0 xp net_1 vss vss sg13_lv_nmos w=1u l=0.18u
C0 xp xn 2e-18
C1 net_1 xp 0.5f
C2 net_1 net_2 3f
C3 xp vf 1f
C4 xp vss 4f
C5 xn xp 1e-18
.ends blk
"""


def totals(lines):
    """Capacitance on each net, a coupling counted at both of its ends."""
    total = collections.defaultdict(float)
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "cC":
            for net in fields[1:3]:
                total[net] += lump_pex.farads(fields[3])
    return total


def caps(lines):
    return {tuple(line.split()[1:3]): lump_pex.farads(line.split()[3])
            for line in lines if line[:1] in "cC"}


def test_small_internal_coupling_goes_to_ground_and_named_coupling_stays():
    body, kept, lumped = lump_pex.lump(NETLIST.splitlines(keepends=True))
    found = caps(body)
    assert found[("xn", "xp")] == pytest.approx(3e-18)
    assert found[("net_1", "net_2")] == pytest.approx(3e-15)
    assert found[("net_1", "vss")] == pytest.approx(0.5e-15)
    assert found[("vss", "xp")] == pytest.approx(4e-15 + 1e-15 + 0.5e-15)
    assert (kept, lumped) == (3, 1)


def test_every_signal_net_keeps_its_capacitance():
    before = totals(NETLIST.splitlines())
    after = totals(lump_pex.lump(NETLIST.splitlines(keepends=True))[0])
    for net in ("xp", "xn", "net_1", "net_2"):
        assert after[net] == pytest.approx(before[net])


def test_threshold_keeps_a_coupling_just_above_it():
    body, _, lumped = lump_pex.lump(NETLIST.splitlines(keepends=True), threshold=0.4e-15)
    assert ("net_1", "xp") in caps(body) and lumped == 0


@pytest.mark.parametrize("bad", ["C9 xp\n", "C9 xp xn 2q\n"])
def test_garbled_capacitor_fails(bad):
    with pytest.raises(ValueError):
        lump_pex.lump(NETLIST.replace(".ends", bad + ".ends").splitlines(keepends=True))


def test_netlist_without_its_subcircuit_end_fails():
    with pytest.raises(ValueError):
        lump_pex.lump(NETLIST.replace(".ends blk\n", "").splitlines(keepends=True))
