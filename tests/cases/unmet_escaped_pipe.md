# test case: a pipe inside a cell, escaped

| id | what | required | measured | where measured | issue |
|---|---|---|---|---|---|
| pipe-row | a \| b | c | d | e | 14 |
