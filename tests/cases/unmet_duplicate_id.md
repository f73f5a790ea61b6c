# test case: one id twice

| id | what | required | measured | where measured | issue |
|---|---|---|---|---|---|
| fast-corner | a | b | c | d | 11 |
| fast-corner | a | b | c | d | 11 |
