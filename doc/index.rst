Begora reference manual
=======================

.. toctree::
   :maxdepth: 1

   crystal
   gmid_tables
   stack_model
   xo_amp
   simulation_cost
   design_review
