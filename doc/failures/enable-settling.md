# Switch enables settle after the early phases fall

The flow's SDC asks every switch enable to settle within 0.7 ns of the CLK edge that launches it, before P1E or P2E falls at the slow corner. On the routed controller of commit b87b64f (`make -s flow`) every enable misses this at slow and meets it at fast by less than 0.1 ns:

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

## Fix tried and withdrawn

clockgen was given `rcdelay l=30` on CLK ahead of its phase logic, so that an early phase fell 2.69 ns (fast) to 5.15 ns (slow) after its CLK edge, against 0.41 to 0.81 ns without it. With the SDC's budget at 2.6 ns the routed controller met every setup and hold row (0.154 ns of setup slack at slow, 1.77 ns at fast). The clean-clone `.ci/run` of commit 590cb92 then read code 512 for -0.04 V at fast, 26 LSB high. Traced, the front residue was -0.14 V when the RSD comparators strobed for D1, and both of them resolved high, so D1 was +1 and the RSD residues clipped. The strobe now came about 6 ns after the clock edge, by which time gear with `xtrtol=5` had grown its step to 1.4 ns, and the strobe's rise and the comparators' regeneration were covered by two steps of about 0.3 ns. The trim bench checks each flash decision against its overdrive (R34), but not the RSD decisions, so the conversion passed as a code error. The delay was taken out again, and the converter is as it was in the CI run of 3fb5787, with 0.7 ns in the SDC.

## What is open

`flow_setup_slow` stays in `signoff/pending`, and with the controller's own search added `flow_setup_fast` joined it (-1.7131 and -0.0964 ns, `doc/flow.md`). Either of these would remove the miss, and both need a convergence run of the trim's conversions before they count:

- a later early fall, as tried above, with the time steps at the RSD strobes held down and the RSD decisions checked against their inputs in the trim bench,
- the controller registers each enable half a cycle early and combines it with the CLK level in one gate at the port, so that only that gate lies between the CLK pin and the switch (the clock then becomes data and needs a constraint of its own).
