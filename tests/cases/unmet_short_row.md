# test case: a row with a missing cell

| id | what | required | measured | where measured | issue |
|---|---|---|---|---|---|
| fast-corner | Liberty at the fast corner | 3 corners | views/*.lib | 11 |
