# Space between the TopMetal2 supply rails

The vdd and vss rails of both cores run the whole length of the core, over 500 um, on TopMetal1 with TopMetal2 on top. Both layers were drawn 2.0 um apart, which meets the plain spacing of both layers (TM1.b 1.64 um, TM2.b 2.0 um). Beside a TopMetal2 line over 5.0 um wide, over a parallel run of more than 50 um, the SG13G2 Layout Rules (Rev. 0.4, section 5.25) ask 5.0 um (TM2.bR). The rails were 12.45 to 13.2 um wide, so both cores broke the rule over their whole length. signoff's DRC passed them.

The kit's KLayout deck does run TM2.bR, with the recommended rules on. It takes the parts of the TopMetal2 lines over 5 um wide as a second layer and measures every TopMetal2 line against it. A wide line is in both layers, and its own copy in the second layer shields it, so two wide lines facing each other are never compared. Run on a drawn case, the deck reports nothing for two 10 um lines 2 um apart over 100 um, and reports a 2 um line 2 um from a 10 um one over the same run. Its TM2.bR statement with the shielding turned off (`transparent`) reports both.

## Fix

The TopMetal2 rails stop 1.5 um short of their TopMetal1 rails on the inner side, so they are 5.0 um apart. On lna_core they are 11.15 and 10.95 um wide, and on lna_core_hbt 11.7 and 11.5 um. The TopMetal1 rails keep their width and their 2.0 um gap, and the TopVia2 arrays cover the overlap. The vdd rail of lna_core is 0.30 Ohm end to end against 0.28 Ohm before. The wiring bench reads 10.27 mV of vdd drop and 7.05 mV of vss rise at ff_hot (`signoff sim signoff/wiring.toml wiring --corner ff_hot`, rc-extracted core), against 10.23 and 7.04 mV before. S21 at ss_hot reads 6.38 dB on lna_core and 9.42 dB on lna_core_hbt, as before (`signoff sim signoff/lna_core.toml sp --corner ss_hot` and `signoff sim signoff/kitwell_hbt.toml sp --corner ss_hot`, extracted cores).

An own check, `layout/tm2_spacing.py` (`make tm2-check`, run by `make check` in CI), measures each wide TopMetal2 line against every other line and fails on a space under 5.0 um over a run of more than 50 um. It reports 7 lines, 5 of them wide, and no failure on either core. The planted fault tm2_rails_close draws the TopMetal2 rails 2.0 um apart again and must make the check fail. No row stands in `signoff/pending` for it, because nothing fails: signoff's DRC passes the cores and so does the own check.
