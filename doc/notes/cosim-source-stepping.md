# Operating point of the cosim bench at ss_cold

At ss_cold the cosim deck's operating point failed dynamic and then true gmin stepping, and source stepping found it. The bench first ran its decks with the model runner, which fails a run on "True gmin stepping failed", so ss_cold stopped before its transient (the cosim bench at ss_cold on the working tree of commit ba49f89).

A point that source stepping finds is a solution. The bench now takes the trim bench's rule instead: it fails on a source stepping failure or on the transient fallback, and not on gmin stepping's. With that rule the three corners ran, and every output settled to within 33 uV over the last 30% of its dwell.
