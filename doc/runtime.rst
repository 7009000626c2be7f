CPU time of CI
==============

RUNTIME_BODY
