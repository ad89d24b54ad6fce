# Operating point of the PFD with its slip path

With the slip path merged (three more kit flops, a delay chain and the clear gate), the model bench's phase detector and pump deck found no operating point at typ, slow or fast. Dynamic and true gmin stepping failed, source stepping then failed in the bias cell's start-up, and the transient's own operating point ended with NaN on every node. The loop bench stops on that deck, so all three corners of the loop bench failed within their first four minutes, on commit 253cfed.

The PFD alone with ref and fb low needed source stepping where the PFD before the slip path converged by dynamic gmin stepping. Every kit flop holds two bistable latches, and with seven flops gmin stepping loses its way before it reaches a state. A start with the detector at rest fixes it: up, dn, busy, active and apart low, rstb, both_n and clear_n high. With that `.nodeset` dynamic gmin stepping completes in the full deck. The start is `pfd_at_rest` in benches/model_bench.py, used by the model bench's phase detector deck and the spur bench's lock runs. The loop bench's settling and transistor runs start from zero (uic) with presets and need none.
