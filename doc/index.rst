Begora reference manual
=======================

.. toctree::
   :maxdepth: 1

   xo_amp
   simulation_cost
   design_review
