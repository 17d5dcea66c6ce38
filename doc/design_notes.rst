Design notes
============

These notes keep what each block's first cut taught us: every design failure met on the way, with its cause and fix, and the sizing reasons worth keeping. Every figure names the run that made it. All figures here are schematic figures unless a note says otherwise.

.. contents::
   :local:

.. include:: notes/dco.rst
.. include:: notes/isf.rst
.. include:: notes/tdc.rst
.. include:: notes/tdc_layout.rst
.. include:: notes/divider.rst
.. include:: notes/small_blocks.rst
.. include:: notes/logic.rst
.. include:: notes/model.rst
.. include:: notes/loop.rst
.. include:: notes/swaps.rst
