"""Use case 1 at the netlist level: the counter's structure is counted from
the netlist, and it counts right in Icarus; damaged netlists are caught."""
import re

import pytest

from zunatally.counter import count, netlist, sim

ROOT = count.Path(__file__).resolve().parent.parent
NET8 = ROOT / "designs" / "counter8" / "counter8.v"


def test_committed_netlist_is_generated():
    assert NET8.read_text() == netlist.counter(8)


@pytest.mark.parametrize("n", [8, 16, 32])
def test_pg_cells_and_depth(tmp_path, n):
    f = tmp_path / f"c{n}.v"
    f.write_text(netlist.counter(n))
    cells, depth = count.analyse(f)
    log2 = n.bit_length() - 1
    assert (cells, depth) == (n // 2 * (log2 + 2), log2 + 2)


def test_count_sees_a_missing_stage(tmp_path):
    """Drop one (pg) unit of the last stage (its g and p gates): the count must change."""
    text = NET8.read_text()
    lines = [l for l in text.splitlines() if not re.search(r"\.Y\([gp]3_8\)", l)]
    f = tmp_path / "cut.v"
    f.write_text("\n".join(lines) + "\n")
    assert count.main([str(f), "8"]) == 1


def test_icarus_counts_random_hits(tmp_path):
    r = sim.run(8, 6000, seed=1, net=NET8, out=tmp_path)
    assert r["hits"] > 1000 and r["resets"] >= 2
    assert r["errors"] == 0, r["log"][-500:]


def test_icarus_catches_a_swapped_carry_input(tmp_path):
    """A1 and B of one AOI21 swapped (the statement's planted fault, in the netlist)."""
    text = NET8.read_text()
    m = re.search(r"zt_aoi21_n (u\d+) \(\.A1\((\w+)\), \.A2\((\w+)\), \.B\((\w+)\)", text)
    bad = text.replace(m.group(0), f"zt_aoi21_n {m.group(1)} (.A1({m.group(4)}), .A2({m.group(3)}), .B({m.group(2)})")
    f = tmp_path / "swap.v"
    f.write_text(bad)
    r = sim.run(8, 3000, seed=3, net=f, out=tmp_path / "run")
    assert r["errors"] > 0


def _swap_last_aoi21(text):
    m = list(re.finditer(r"zt_aoi21_n (u\d+) \(\.A1\((\w+)\), \.A2\((\w+)\), \.B\((\w+)\)", text))[-1]
    return text.replace(m.group(0), f"zt_aoi21_n {m.group(1)} (.A1({m.group(4)}), .A2({m.group(3)}), "
                                    f".B({m.group(2)})")


def test_icarus_16_bit_counter_wraps(tmp_path):
    """The generated 16-bit counter (next release) counts through 2^16 without a reset;
    the same netlist with A1 and B of its deepest AOI21 swapped does not."""
    r = sim.run(16, 180000, seed=2, reset_every=0, out=tmp_path / "intact")
    assert r["resets"] == 1 and r["hits"] > 2 ** 16
    assert r["errors"] == 0, r["log"][-500:]
    f = tmp_path / "c16_swap.v"
    f.write_text(_swap_last_aoi21(netlist.counter(16)))
    assert sim.run(16, 180000, seed=2, net=f, reset_every=0, out=tmp_path / "swapped")["errors"] > 0
