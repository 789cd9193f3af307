# Sign-off: design checks as goals were never run

The divider's retiming check (mmd_retime.wrong_loads) and the delay line's tap count
(dline.wrong_delays) were entered as goals with a bound of 0. The sign-off run in CI ended
SIGNOFF FAIL: it runs only the benches that a specification row uses, so neither bench ran and
each goal had no figure to judge ("this run measured no figure").

Both checks are now project rows of the configuration (mmd_retime_loads at ss and ff,
dline_delays at every corner), and the oscillator counter's count error joined them as
vcocnt_counts. Single runs at ss with `signoff sim` met all three before the change went in.

The first CI run with these rows stopped the mmd_retime bench at ff after the default 30
minutes: alone it takes 8 to 14 minutes, but CI starts every bench at once on eight cores, and one
of its two sweep decks had not finished. The bench may now run 60 minutes; its deck is unchanged.
