* noovar_dac
.subckt noovar_dac x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 sum vrefp vss

* elements x_k to sum
* w is rppd.a's 0.5 um minimum. Four devices in series carry the element's distributed rc, which one device would lump
* at its ends. The kit's mismatch model (smm_rsh 1.5 % um, smm_w 0.01 um^1.5) gives sigma about 0.2 % an element.
xr0_0 x0 element0_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr0_1 element0_1 element0_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr0_2 element0_2 element0_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr0_3 element0_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr1_0 x1 element1_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr1_1 element1_1 element1_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr1_2 element1_2 element1_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr1_3 element1_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr2_0 x2 element2_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr2_1 element2_1 element2_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr2_2 element2_2 element2_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr2_3 element2_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr3_0 x3 element3_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr3_1 element3_1 element3_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr3_2 element3_2 element3_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr3_3 element3_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr4_0 x4 element4_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr4_1 element4_1 element4_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr4_2 element4_2 element4_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr4_3 element4_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr5_0 x5 element5_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr5_1 element5_1 element5_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr5_2 element5_2 element5_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr5_3 element5_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr6_0 x6 element6_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr6_1 element6_1 element6_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr6_2 element6_2 element6_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr6_3 element6_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr7_0 x7 element7_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr7_1 element7_1 element7_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr7_2 element7_2 element7_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr7_3 element7_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr8_0 x8 element8_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr8_1 element8_1 element8_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr8_2 element8_2 element8_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr8_3 element8_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr9_0 x9 element9_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr9_1 element9_1 element9_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr9_2 element9_2 element9_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr9_3 element9_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr10_0 x10 element10_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr10_1 element10_1 element10_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr10_2 element10_2 element10_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr10_3 element10_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr11_0 x11 element11_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr11_1 element11_1 element11_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr11_2 element11_2 element11_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr11_3 element11_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr12_0 x12 element12_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr12_1 element12_1 element12_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr12_2 element12_2 element12_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr12_3 element12_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr13_0 x13 element13_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr13_1 element13_1 element13_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr13_2 element13_2 element13_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr13_3 element13_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

xr14_0 x14 element14_1 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr14_1 element14_1 element14_2 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr14_2 element14_2 element14_3 vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917
xr14_3 element14_3 sum vss rppd w=0.5u l=52.1u ; quarter of 110 kohm with the xor, duty 0.917

* fixed element vrefp to sum
* 88 kohm from the duty alone left the mean code 0.34 LSB high at typical, since the edges lose charge as well.
* 61.5 kohm moves the DAC line's intercept by the 2.9 uA that this takes.
xfixed0 vrefp fixed_1 vss rppd w=0.5u l=29.8u ; quarter of 61.5 kohm, cancels return to zero and edge loss
xfixed1 fixed_1 fixed_2 vss rppd w=0.5u l=29.8u ; quarter of 61.5 kohm, cancels return to zero and edge loss
xfixed2 fixed_2 fixed_3 vss rppd w=0.5u l=29.8u ; quarter of 61.5 kohm, cancels return to zero and edge loss
xfixed3 fixed_3 sum vss rppd w=0.5u l=29.8u ; quarter of 61.5 kohm, cancels return to zero and edge loss

* wiring
xwire0 x0 vss cparasitic c=3f
xwire1 x1 vss cparasitic c=3f
xwire2 x2 vss cparasitic c=3f
xwire3 x3 vss cparasitic c=3f
xwire4 x4 vss cparasitic c=3f
xwire5 x5 vss cparasitic c=3f
xwire6 x6 vss cparasitic c=3f
xwire7 x7 vss cparasitic c=3f
xwire8 x8 vss cparasitic c=3f
xwire9 x9 vss cparasitic c=3f
xwire10 x10 vss cparasitic c=3f
xwire11 x11 vss cparasitic c=3f
xwire12 x12 vss cparasitic c=3f
xwire13 x13 vss cparasitic c=3f
xwire14 x14 vss cparasitic c=3f
xwirefixed vrefp vss cparasitic c=2f
xwiresum sum vss cparasitic c=20f ; bus past all 16 elements
.ends noovar_dac
