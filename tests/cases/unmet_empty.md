# Not yet met (test case: every row removed)

| id | what | required | measured | where measured | issue |
|---|---|---|---|---|---|
