# vcocnt: first edge of the window lost at ss

With the input gate opened by cnten alone, the 100 ns window at ss counted 124 cycles against 125 vco edges. The gate needed about 360 ps to open, so when cnten rose shortly before a vco edge the synchronizer saw only a short low phase on its clock. The master latch did not capture cnten in that time. The first edge was lost even though cnten led it by 365 ps, while the closing edge was sampled with the normal setup time. The two ends of the window were therefore not treated alike.

The clear now arms the input gate and the first synchronized cnten disarms it. When the logic clears the counter before raising cnten, the clock is already running at the opening of the window. The count then equals the number of vco rising edges between the cnten crossings. It can be one more or one less only when a cnten edge falls within the setup and hold window of the first synchronizer flop, whose clock trails the vco pin by the input gate. We have not measured that window. The bench keeps both cnten edges at least 230 ps from a vco edge, and `count_error` is the count read after the window minus the vco rising edges between the two cnten crossings. It read 0 for the 125-cycle and 75-cycle windows at tt, ss and ff. If cnten rises without a clear first, the gate opens on cnten and the count can be one short.
