..
   ----------------------------------------------------------------------------
   failures.rst    design failures met during development
   ----------------------------------------------------------------------------

=================
1 Design failures
=================

Each entry records a failure that a bench showed during design, its cause and
the fix that the design now carries.

