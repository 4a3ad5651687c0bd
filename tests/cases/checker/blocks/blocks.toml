# A block list for the checker's own test: block "planted" must show gain at typ and slow.
[corners]
default = ["typ", "slow"]

[[block]]
name = "planted"
rows = ["gain"]
