<!-- expect: typed by hand -->
# A sentence with a figure of a run

The output stage array measured 11.95 % of unit-cell spread at the sizing bias.
