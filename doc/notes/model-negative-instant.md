# Model held zero for a sampling instant before the edge

In the CI run of 94b8b27 the model bench gave no value at any corner ("the record holds no signal"). With Cs at
2.4 pF the sampler bench puts the sampling instant 0.08 to 0.13 ns before the falling clock edge, and the model
waited `#(sample_delay_ns)` after the edge. Icarus takes a negative delay as a huge unsigned one, so no sample was
ever taken and every held value stayed at zero.

The model now keeps the input's recent values and, for a negative instant, reads back the value at the edge plus
the delay. The testbench evaluates the input from 0.5 ns before each edge, so the value is there. A case at
-0.3 ns in `tests/test_model.py` holds the model to its equation. The model bench then gave 0.108, 0.291 and
0.083 mV of agreement at tt, ss and ff (`signoff sim` on 48e56b2, extracted core).
