# Controller flow: cal_clk counter setup at the slow corner

The 12-bit window counter `count_cal` of `mazclk_calcount` runs on cal_clk,
which the SDC gives 529 ps (1.89 GHz, ctrl-flow.md). With the flow's default
synthesis it missed setup at the WC corner by 43 ps after routing. Its path
starts with the 96 ps clock-to-output of the asynchronous-reset flop
(DFFASRHQNx1), runs through a chain of six OR gates that forms both the
increment carry and the all-ones compare of the saturation, and ends with
27 ps of setup. Repair after clock-tree synthesis and after global routing
sized and buffered the chain and stopped at -44 ps. ABC targets of 529 and
350 ps gave an identical synthesized netlist.

The table below gives the routed slack at WC for each change, from the flow
bench run through `signoff sim` on a scratch copy of `signoff/mazclk.toml`.

| Synthesis and cells | slack_slow_ps | cells |
|---|---|---|
| speed script, RVT | -43.4 | 4311 |
| area script (ABC_AREA = 1), RVT | -11.9 | 4229 |
| area script, RVT and LVT (ASAP7_USE_VT) | 43.6 | 4214 |

The area script maps a longer chain of faster two- and three-input gates and
4% fewer cells. With LVT cells in the libraries, repair after clock-tree
synthesis moves the counter's chain onto them, and 198 of the 3918 logic cells
end up LVT. The leakage at WC is 7.5 µW of the flow's 326 µW. The routing
stayed clean and the fast corner's slack stayed at 22 ps in every case.

The counter itself was not changed. A count window of 128 reference cycles at
1.89 GHz holds at most 968 counts, far below the 4095 at which it saturates,
so the compare could leave the counting path if more margin is wanted.
