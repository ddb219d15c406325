# ctrl

## Registers

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | start | write, reads 0 | 0 |
| | | 1 | trim_en | read, write |
| 0x04 | STATUS | 3:0 | state | read | 0 |

| state | Name | | fail_cause | Name |
|---|---|---|---|---|
| 0 | idle | | 0 | none |
