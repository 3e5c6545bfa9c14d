# Spec files

Spec files are Tcl dicts read by the sizing tool, one per converter. The keys are listed in the README (Sizing tool).

| file | for |
|---|---|
| tdc16.spec | tdc16, every corner of its ranges, 30 samples, the tool's list of element sizes, 0.3 pJ held back for the wiring of extraction |
| crossing_low.spec, crossing_high.spec | the crossing of DR-24 in runs/unit.md |
| latch_share.spec | the latch's share of the code-width sigma in runs/latch-share.md |

The short specs that the tool sizes outside CI and in CI's proving runs are test inputs and lie in tests/cases: tests/cases/size/small.spec (the proving runs of CI, the starting element sizes alone) and tests/cases/search/search.spec with its attempts (the element search of runs/search.md).
