# The datasheet stopped on a row run at set supplies and temperatures

The row range_overlap_ff_hot runs the ff corner at 125 °C and at 1.71 and 1.89 V, and signoff writes its values as "ff temp=125 vdd=1.71" and "ff temp=125 vdd=1.89" in values.csv. doc/datasheet.py knew only "tt" and "tt sample 3", so `make datasheet` stopped with "'ff temp=125 vdd=1.71' names no corner".

A where may now carry settings of the form name=number after its corner. The values of all settings fall under that corner, and the table shows the worst of them ("40.78 (worst of 2)"). Tests give known wheres, garbled ones ("ff temp=", "ff temp=hot", "nokit temp=125") that must fail, and the worst of two crossings in both orders.
