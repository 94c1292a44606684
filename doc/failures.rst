==============================
nitid-throw design failures
==============================

Each design failure met while building the circuit is kept here with its
cause and its fix. A limit still missed after three recorded attempts stays
on the pending list with its best figure.

