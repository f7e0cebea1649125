# Lock time

| N | tt, preset | tt, mid-rail |
|---|---|---|
| 8 | 342 | 282 |

| Mode | Corner | From | To | Lock (ns) |
|---|---|---|---|---|
| with preset | tt | 8 | 12 | 342 |

Made on commit 1234abc by `python3 bench/lock_table.py fits`.
