Delivered current at ff 70 C, attempt 2: inductor and trim range
================================================================

The external inductor was moved from 82 to 56 and then 50 nH, with the bank rescaled, so that
the port's reflection improves at ff and the trim reaches the power peak there (Design failure
notes, Delivered current short at ff 70 C). Trimmed and settled at 50 nH (``trim`` bench, pump
and bank extracted, ``signoff sim signoff/lentune.toml trim --corner ff``): 0.58 uA with no draw
from the limiter and the power-good block, and 0.504 uA with their ff draw cut to 82 nA, against
1.0 uA. The power budget at ff (``make budget``) puts the native diodes' reverse current at 6.5
to 12.8 times the net current, and the pump's gross output at code 9 at 0.58 uA.
