Begora reference manual
=======================

.. toctree::
   :maxdepth: 1

   crystal
   gmid_tables
   xo_amp
   simulation_cost
   design_review
