sixport_i reference manual
==========================

.. toctree::
   :maxdepth: 2

   datasheet
   verification
   design_review
   failures
