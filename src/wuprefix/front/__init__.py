"""``make front``: energy–delay fronts of the 8-bit Kogge–Stone adder (issue 16).

Each dynamic style at several sizings (``DRIVE=1``, ``auto``, ``2``, ``4``
of the generator, ``tree.drives``) and the static adder of kit cells at the
kit's drives (``tree.static_ref``), each routed and signed off by ``make
adder``'s steps and simulated by the comparison's row benches
(``compare.matrix``: extracted cells and the routed SPEF) at typ and slow.

``sizings``: which designs make the front; ``crossing``: the fronts and where
a dynamic style beats the static adder in energy (pure); ``figures``: one
design's figures at one corner; ``rows``: the simulations, kept in
``reports/front.json``; ``plot`` and ``report``: ``reports/front_energy_delay.png``
and ``reports/front.md``.
"""
