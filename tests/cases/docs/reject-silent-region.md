<!-- expect: its text does not say -->
# A region whose text does not say which command makes it

<!-- generated: make thermal-doc, ovflow/report/thermal.py, region spread, design {{hash}} of {{paths}} -->
The spread of every array:

| array | spread % |
|---|---|
| pa_ce2_output | 9.25 |
<!-- end generated: spread -->
