# Test inputs written by the project

| file | what it is | must |
|---|---|---|
| sizing-missing-key.json | the hand sizing with M1's l_um removed | fail, naming M1 and l_um |
| sizing-negative.json | the hand sizing with M5's w_um = -48 | fail, naming M5 and w_um |
| sizing-unit-string.json | the hand sizing with Cc's w_um = "26 um" (a string, not a number) | fail, naming Cc and w_um |
| sizing-garbled.json | the first half of the hand sizing file (cut JSON) | fail, saying garbled |
| bench-good.log | an ngspice log with three echoed results among ngspice chatter | parse all three |
| bench-garbled.log | a log whose result line holds "nan(ind)" for a value | fail, naming the line |
| bench-twice.log | a log printing one name twice with different values | fail, naming it |
