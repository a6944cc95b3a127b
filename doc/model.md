# Channel model

`model/bamps.va` is a behavioural model of the channel from the sensor's charge current to `out`,
written in Verilog-A for OpenVAF and ngspice's OSDI interface. It is continuous-time only: it uses
`ddt`, `exp`, `tanh` and `limexp`, and none of `cross`, `timer`, `transition`, `idtmod` or
`absdelay`. Use it for records too long for transistors: full-range linearity, pulse trains and
trim sweeps. It has no noise; ENC comes from the transistors.

## Equations

The input `in` is a virtual ground (conductance `gin`), and the current drawn from it is the signal,
electrons positive as at the channel's input. Each block is a transfer function, built from
internal nodes with unit conductance and a `ddt` term.

| block | transfer | parameters |
|---|---|---|
| preamplifier, `in` to `vo` | rf (1 + s tauz1) / ((1 + s tau1 + s² tau1 taul) (1 + s taup)) | rf = γR, tau1 (the feedback pole γRCf), taul (the loop that closes it), tauz1, taup |
| node A | 1 / (1 + s tau2) | tau2_0 to tau2_7, one per trim code, scaled by (1 + ktau·il) |
| mirror, P and `sh` | ks (1 − s tauz2) / ((1 + s taua + s² taua taub)(1 + s tauc + s² tauc taud)) | ks_0 to ks_7 per code, the fixed poles taua to taud, the right-half-plane zero tauz2 |
| output follower | ko / (1 + s tauo) | ko, tauo |
| large signal | y = gl·x + (1 − gl)·xl·tanh(x/xl) | gl, the gain at large signals relative to small ones, and xl, where it changes |
| swing | a soft clamp of y between −ylo and +yhi, knee width ysoft, zero at zero | yhi, ylo, ysoft |
| baseline | out = out0 + kleak·il + y | out0 at no leakage, kleak the shift per ampere |

The code is an integer parameter (`code`, 0 to 7). The leakage `il` does not flow through the input.
It sets the baseline shift and the change of tau2, as the channel's DC feedback carries it.

## Parameters from simulations

The model bench (`bench/model.py`, bench `model` in `signoff/bamps.toml`) fits every parameter at
each corner, from simulations of the same netlists that the other benches use (the preamplifier
extracted, the rest schematic):

1. The channel runs the trim search of every bench at 27 C and 1.5 V, then takes 4 fC at the trimmed
   code, and after it 0.25, 1 and 8 fC, 500 ns apart.
2. An AC analysis of the channel at the trimmed code, with no leakage, gives three block responses:
   `vo` over the input current, `sh` over `vo` and `out` over `sh`. Each is fitted with its transfer
   above (Levenberg-Marquardt on the logarithm of the complex response, up to where it falls to 3 %
   of its low-frequency value; 30 % for the output stage).
3. The same at 10 nA gives ktau. The operating points at 0 and 10 nA give out0 and kleak.
4. The AC analysis at each other code gives tau2 and ks there, the fixed poles held.
5. Slow ramps of the input current (0 to 2 µA in 40 µs, 0 to −0.5 µA in 20 µs) give the DC
   transfer, and with it the swing clamp.
6. The large-signal curve takes the channel's gain at 1 and 8 fC relative to its gain at 0.25 fC.
   The preamplifier's `vo` is linear to 0.01 % at 4 fC (a scratch transient at tt: 17.96 mV
   against ten times 1.796 mV at 0.4 fC), so the curve belongs to the shaper and the output stage.
   At tt the gain falls by 3 % from 0.4 to 4 fC. At ff_hot, where the trim lands on code 0, it rises
   by 6 % from 1 to 8 fC. The absolute gain stays the blocks'.

The bench then simulates the model on the 4 fC pulse at the trimmed code with 10 nA and prints
`peak_err_pct`, the row model_agree (at most 5 %). It also prints `linear_err_pct`, the error of
the model with the large-signal curve left out, which shows how much of the agreement the curve
carries.

## Agreement

From `make records` on commit f597f43 (the model bench at each corner through `signoff sim`, on
the schematic with the extracted preamplifier):

| corner | code | channel (mV) | model (mV) | peak_err_pct | linear_err_pct | t_p channel / model (ns) |
|---|---|---|---|---|---|---|
| tt | 1 | 127.52 | 129.96 | 1.92 | +5.76 | 19.80 / 21.46 |
| ss_cold | 4 | 138.60 | 137.88 | 0.52 | +5.96 | 20.30 / 21.66 |
| ff_hot | 0 | 124.65 | 120.81 | 3.08 | −11.87 | 18.70 / 21.14 |

Where the model falls short:

- It peaks 1.4 to 2.4 ns later than the transistors. Its poles are small-signal ones, and the
  transistors' peak moves earlier with the signal (21.0 ns at 0.4 fC, 19.8 ns at 4 fC at tt).
- The large-signal curve is a static function after the poles. It carries the shaper's gain change
  with amplitude but not the change of its poles.
- A charge of the other sign is held only by the clamp's floor. The transistors' recovery after
  +40 or +100 fC (the records) is not modelled.

The planted fault `model_code_order` (tests/faults/model_code_order.patch) writes the code's bits in
the wrong order in the bench's block simulations. At tt the model then takes tau2 = 8.71 ns of code 4
for 13.76 ns of code 1, and misses the channel's peak by 26.7 %.
