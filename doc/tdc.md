# The TDC

The converter measures the time between the reference and divider edges once a reference cycle. A phase-frequency detector of two kit flip-flops gives `up` and `dn`. A mutual-exclusion latch on `up` and `dn` decides which came first, and that one decision gives the sign and steers both edges: after a delay that outlasts the decision, the earlier edge leaves the steering cell as START and the later one as STOP, each through the same gates. Both run into 20 vernier stages. Each stage delays START by two inverters with a gate load on their middle node and STOP by two inverters without it, so STOP gains one step on START in every stage. A latch at the end of the lines gives `done` when STOP has left the last stage. The logic reads e = sign·(count + ½) when `done` is high and the full scale with the sign when it is low.

| Cell | Contents |
|---|---|
| `kdc_tdc_pfd` | two `dfrbp_1` flip-flops, `buf_16` drivers, a NAND and delay in the reset |
| `kdc_tdc_mutex` | NAND latch, filter and grant buffers (`g_up`, `g_dn`), sign hold latch opened by the window |
| `kdc_tdc_steer` | two delay lines of six inverters, two steering gates, START and STOP drivers |
| `kdc_tdc_stage` | the two vernier pairs and the sampler, 24 transistors |
| `kdc_tdc_pulse` | the window that holds sign and done |
| `kdc_tdc_done` | the latch at the end of the lines |
| `kdc_tdc_precharge` | `pre_n`, low from after the capture edge until the next reference edge |

## Steering

Each of `up` and `dn` passes four long-channel inverters and one short one, and then two separate drivers, one into the START gate and one into the STOP gate. The START gate is an AND-OR-INVERT of (delayed `up` and `g_up`) or (delayed `dn` and `g_dn`), and the STOP gate is the same with the data inputs exchanged. The grant is on before its data edge arrives, so the output falls with the data edge alone, and the other branch is held off by the other grant. START and STOP therefore pass identical transistors, whichever edge leads, and their difference is |Δt| plus the mismatch of the two delay lines. In both gates the pair that the `g_up` grant uses sits at the same place in the stack, so that a leading reference and a leading divider take matched paths.

The separate drivers matter. With one driver a side, a delayed edge also drove the other gate's idle input, whose load depends on whether that gate had already switched, and the later edge came out up to 7 ps slower than the earlier one (prototype decks at typ, `failure_tdc_steer_loading.md`). The START and STOP drivers are twice a line inverter, because they also drive the window cell and its matching load on `stop`; with drivers of a line inverter's size stage 0 gave about 1.2 steps instead of one.

The delay lines take about 340 ps at typ and 470 ps at slow, against 190 ps and 270 ps for the grant. A decision near balance that is still open when the delayed edges arrive holds both of them until it resolves, and they leave together, which reads as count 0. Only inputs within a small fraction of a picosecond of balance see this, and count 0 is the right answer for them.

START and STOP return low when the PFD resets and the grants fall, about 180 ps after STOP rises at typ.

## Stage sampler

Each stage has a sampler on the outputs of its own vernier pair, START tap on one side and STOP tap on the other. The sampler is two precharged nodes, `a` and `b`, which are held high while `pre_n` is low:

| Node | Pull-down while it decides | Pull-down that holds | Pull-up that holds |
|---|---|---|---|
| `a` | NMOS gated by the START tap, in series with an NMOS gated by `b` | NMOS gated by `therm`, in parallel with the tap NMOS | PMOS gated by `b` |
| `b` | NMOS gated by the STOP tap, in series with an NMOS gated by `a` | NMOS gated by `b`'s own inverter | PMOS gated by `a` |

The tap whose edge comes first starts to discharge its node, which turns off the other side's series NMOS and turns on its PMOS, so the latch regenerates and the late tap can no longer pull its node down. The two halves are the same circuit on taps of the same polarity, driven by inverters of the same size into the same load, so the sampler has no aperture offset by construction. Both tap NMOS pull their own series node down when their tap rises, whichever side has won, so the load on a tap does not depend on the decision. `therm` is `a` through a kit inverter, and `b` drives the same inverter.

The decision is static. Once a node has fallen, its hold NMOS keeps it low and the other node is held high by its PMOS, so the result no longer depends on the taps. The lines' falling edges after the PFD's reset change nothing, and the outputs hold until the precharge, which starts after the capture edge (the falling reference edge) through two of the kit's longest delay cells, past the capture flip-flops' clock-tree delay, and ends with the next rising reference edge. The precharge PMOS is stronger than the long-channel hold path, so the precharge always wins, and it resets the series nodes too, so no conversion carries into the next. At typ the precharge ends about 630 ps before the first edge reaches stage 0 (880 ps at slow).

## Zero region

A stage decides for START when its START tap leads its STOP tap. Stage k's taps follow k + 1 vernier pairs, so it reads 1 when |Δt| > (k + 1)·t_step, apart from the small residual of stage 0, whose inputs come from the steering drivers rather than from a stage. Count 0 is therefore read for |Δt| below about one step on each side of the sign flip, and every other code is one step wide. The zero codes follow the step over process, supply and temperature because they are set by the first vernier pair, exactly as every other code is.

The sign and the count come from the same decision. A mutex offset only moves the point at which the edges are steered the other way, and inputs between that point and true balance read count 0 with the mutex's sign, so the transfer stays monotonic across zero.

An OR and an AND of `up` and `dn` (a NOR and a NAND, as in the converter that this one replaced) cannot give the zero region. When both edges arrive together, the NOR falls through two NMOS and the NAND through a stack whose two gates are still rising, so START gains and STOP loses about 7 ps at typ against their delays at a large input. Count 1 then spans two to four steps and the zero codes shrink to a picosecond or vanish, which is what the converter before this one measured.

## Mismatch

With mismatch at slow every code is produced in nine of ten samples, but the zero codes spread from 0.16 to 2.81 steps and some codes near zero are a tenth of a step wide. An offset between START and STOP after the steering widens or narrows both zero codes, the two delay lines' mismatch moves width from one zero code to the other, and each stage's own pair and sampler set its code as for any other code. Five attempts at the spread are recorded in `failure_tdc_zero_mismatch.md`.

## Sizes and cost

The stage has 24 transistors against 25 in the sense-amplifier stage that it replaces: 10 in the two lines, 10 in the sampler and two kit inverters. The steering cell has 48 transistors and the mutex 14 and seven kit cells. A conversion costs about 4.3 CPU-s in the bench's coarse decks (`trtol=1`) and about 6.6 CPU-s in its bisection decks (`trtol=0.35`, `failure_tdc_sim_accuracy.md`), with the machine otherwise idle.
