# tune-full-2026-12-21

`signoff sim signoff/lo.toml tune_full --schematic` on the tree of lo-2026-12-21: the full
256-code sweep at the five corners on the aquit_lo schematic, outside CI. 19 min 45 s wall
and 94 CPU-minutes on 8 cores, with other runs sharing the machine (about 4.4 CPU-seconds a
code).

| corner | f at code 0 (GHz) | f at code 255 (GHz) | smallest step (MHz) | largest step (MHz) |
|---|---|---|---|---|
| tt | 1.9705 | 3.2784 | 2.4729 | 7.6559 |
| ss_hot | 1.8665 | 2.8227 | 1.4479 | 7.4638 |
| ff_cold | 2.1551 | 3.7271 | 3.9763 | 7.9122 |
| sf | 2.0575 | 3.3303 | 2.4603 | 7.4307 |
| fs | 1.8954 | 3.2396 | 2.6006 | 7.8346 |

The smallest and largest steps of the full sweep are those of the short form in
lo-2026-12-21: both lie at codes the short form holds (codes 1 and 2, and 248 to 255).
