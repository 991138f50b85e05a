"""Short-circuit charge and energy of the NORA carry tree during precharge, with the
staggered (wave-pipelined) clocks of the driver and with fixed single-phase timing
(report only, no pass mark; the paper saw ~20 % extra power with a fixed clock).

Every stage has its own VDD and VSS sources. The precharge phase of a cycle runs
from the start of the first precharge clock edge (CLK1 with staggered timing, the
common clock with fixed timing) to the end of the AE cycle; with staggered timing
it holds the static ripple of the precharge through the keepers as well as every
clocked precharge. Per stage, over that phase:
  Q_sc  = integral of max(0, min(i_VDD, i_VSS)): current that enters at VDD and
          leaves at VSS at the same time, i.e. flows through the stage
  E_pre = VDD * integral of i_VDD: energy the stage draws from VDD (negative when
          the clock pins push charge back into it)
Both are averaged over the measured cycles. E_cycle = VDD * integral of i_VDD over
whole AE cycles, summed over the stages: data, evaluation and loads are the same in
both timings, so its difference is what the precharge timing costs.
"""
from dataclasses import dataclass

from . import edges


@dataclass
class StageCharge:
    stage: int
    q_sc: float        # C per cycle
    e_pre: float       # J per cycle


def measure(run):
    w, S = run.waves, run.cfg.stages
    cyc = edges.measured_cycles(run)
    starts = {}
    for c in cyc:
        ck = edges.stage_clock(run, 1, c)
        if ck is None:
            raise ValueError(f"{run.run_dir}: the stage-1 clock has no edges in cycle {c}")
        starts[c] = ck.pre_start
    out, e_cycle = [], 0.0
    for k in range(1, S + 1):
        idd = [-x for x in w[f"i(vdd{k})"]]
        iss = w[f"i(vss{k})"]
        q = e = 0.0
        for c in cyc:
            t0, t1 = edges.window(run, c)
            q += w.integral(lambda j: max(0.0, min(idd[j], iss[j])), starts[c], t1)
            e += run.vdd * w.integral(lambda j: idd[j], starts[c], t1)
            e_cycle += run.vdd * w.integral(lambda j: idd[j], t0, t1)
        out.append(StageCharge(k, q / len(cyc), e / len(cyc)))
    return out, e_cycle / len(cyc)


def fixed_times(run):
    """Per cycle (rise start, fall start) of the fixed clock: rising with CLK1's evaluate
    edge and falling with CLKS's precharge edge (50 % points), so that every stage
    evaluates as long as the wave-pipelined one did and the carries are caught first."""
    sl, S = run.cfg.fixed_slew, run.cfg.stages
    times = []
    for c in range(len(run.t_cycle)):
        first = edges.clock_edges(run, "clk1", True, c)
        last = edges.clock_edges(run, f"clk{S}", S % 2 == 1, c)
        if first is None or last is None:
            raise ValueError(f"{run.run_dir}: CLK1 or CLK{S} has no edges in cycle {c}")
        times.append((first.eval_mid - sl / 2, last.pre_mid - sl / 2))
    return times
