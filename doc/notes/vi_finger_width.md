# Mirror ratios and finger width

The sinks of the V-to-I were drawn as single devices of 2 to 7 um at l = 1 um, and a 7 um sink gave 14 % more current
than 7/4 of the 4 um master. In the kit's lv NMOS model the current density at l = 1 grows with the finger width, from
4.7 ua/um at 1 um to 6.7 ua/um at 10 um at the same bias, while devices split into equal fingers with ng keep their
ratio to 0.1 %. Every ratio in the V-to-I is now a count of equal fingers.

The clamp sink also gained 18 % from its drain at 0.77 V against the master's 0.37 V. It now has a cascode whose gate
comes from a diode stack with a booster copy at its foot, so that its drain sits at the common-gate source voltage like
the other two sinks.
