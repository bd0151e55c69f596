# Switch enables settle after the early phases fall

The flow's SDC asked every switch enable to settle within 0.7 ns of the CLK edge that launches it, before P1E or P2E falls at the slow corner. On the routed controller of commit b87b64f (`make -s flow`) every enable misses this at slow and meets it at fast by less than 0.1 ns:

| Enable | Launching edge | Slack at slow (ns) | Slack at fast (ns) |
|---|---|---|---|
| C0P | rising | -1.143 | 0.083 |
| C1P | rising | -1.104 | 0.099 |
| RA_AMP1 | rising | -1.105 | 0.098 |
| RB_SMP1 | rising | -1.128 | 0.088 |
| RUN_P | rising | -1.163 | 0.073 |
| C0N | falling | -1.191 | 0.067 |
| RA_SMPR2 | falling | -1.233 | 0.054 |
| RB_AMP2 | falling | -1.201 | 0.064 |
| AMP_R | both | -1.404 | 0.008 |

So C0N settles about 1.9 ns after the edge at slow, about 1.2 ns after P1E has fallen, and the front's top plates open that much later than the plan counts.

## Cause

The worst path at slow (AMP_R from the falling edge) takes 0.77 ns through two levels of clkbuf_16 in the clock tree, 0.96 ns in the dfrtn_1 that holds STOP_N, 0.11 ns in the nor2b_4 and 0.27 ns in the port buffer. The flip-flop alone exceeds the budget, since the library's dfrtp_4 takes 0.74 ns from clock to output at its smallest load and slew at ss, -40 C and 1.60 V (0.55 ns at 1.76 V). No placement, sizing or clock tree can bring a registered enable within 0.7 ns of the CLK pin. Without port buffers (`DONT_BUFFER_PORTS = 1`) the worst slack at slow was -1.29 ns.

## Fix

clockgen now starts its phases behind `rcdelay l=30` on CLK, 14 kohm into 200 fF, so an early phase falls 2.69 ns (fast) to 5.15 ns (slow) after its CLK edge where it fell 0.50 to 1.06 ns after it (`clock_overlap`, `early_delay_ns`). The SDC holds every enable to 2.6 ns, the least of those, and the routed controller with its own trim search met it with 0.154 ns to spare at the slow library and 1.77 ns at the fast one (`doc/flow.md`). The comparator benches that read their decisions at a fixed time after a clock edge read them 6 ns later than before, so that the strobes, now later by the same delay, still end at least 1 ns before the read.
