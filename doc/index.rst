Begora reference manual
=======================

.. toctree::
   :maxdepth: 1

   crystal
   gmid_tables
   stack_model
   reruns
   xo_amp
   xo_core
   xo_bias
   xo39m25
   bor
   simulation_cost
   design_review
