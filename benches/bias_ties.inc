* inputs at vcmi, dc ties and the core for the small-signal benches
vinp_src vinp_s 0 {vcmi_level}
vinn_src vinn_s 0 {vcmi_level}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* x_p, x_n and vctrl touch only capacitors and gates while the phases are held, so hold_bias.inc
* ties each such node to the level a transient reached. During the transient every tie is 1e15 ohm
* in series with 1 nH, because 1 GH stalls the time step.
lfix_x_p x_p fix_x_p 1n
rfix_x_p fix_x_p src_x_p 1e15
vfix_x_p src_x_p 0 0
lfix_x_n x_n fix_x_n 1n
rfix_x_n fix_x_n src_x_n 1e15
vfix_x_n src_x_n 0 0

* The control node is tied to the output common mode less the charge that the transient left on
* Cc, as the cmfb holds it. A fixed level would let the output common mode wander, because the
* common-mode gain from vctrl is near 1000.
lfix_vctrl vctrl fix_vctrl 1n
rfix_vctrl fix_vctrl src_vctrl 1e15
vfix_vctrl src_vctrl sense_vctrl 0
bsense_vctrl sense_vctrl 0 v=(v(voutp)+v(voutn))/2

xdut vdd 0 vinp vinn voutp voutn vcmi vcmo vcmx ibias clk
+ trim4 trim3 trim2 trim1 trim0 test_en test_side test_sel vtest
+ ota_outp ota_outn x_p x_n vctrl mudth_core
