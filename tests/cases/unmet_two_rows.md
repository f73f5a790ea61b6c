# Not yet met (test case: two rows)

| id | what | required | measured | where measured | issue |
|---|---|---|---|---|---|
| fast-corner | Liberty at the fast corner | 3 corners | 2 corners | views/*.lib | 11 |
| area-library | library area | <= 600 µm² | 1190 µm² | views/*/*.lef | 12 |
