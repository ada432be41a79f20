# Listed misses

Test cases and known weaknesses that fail today. They stay in and do not fail CI.

| Case | Where | Reason |
|---|---|---|
