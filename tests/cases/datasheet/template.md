# test sheet

From @run@.

@corners@

Cold start: @cold_start@.

@rows@

@stretch@

@power@

@area@
