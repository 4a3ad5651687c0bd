# A block list for the checker's own test: block "planted" must show gain at typ and slow, and
# a clean DRC (a sign-off check, which the specification's table does not list) at "layout".
[corners]
default = ["typ", "slow"]
drc = ["layout"]

[[check]]
id = "drc"
text = "DRC violations"
unit = ""
kind = "max"
limit = 0.0
figure = "drc_violations"
bench = "tests/cases/checker"

[[block]]
name = "planted"
rows = ["gain", "drc"]
