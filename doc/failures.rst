.. ---------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ---------------------------------------------------------------

=====================
REMXO design failures
=====================

1 Failures
==========

Each design failure met while the blocks were built is kept here with its
cause and its fix. Figures name the run that showed them.

