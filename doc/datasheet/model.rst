**Not yet generated.** The plots of swing against input power and against
carrier offset come from the model bench's records, and ``datasheet/build.py``
was run without them on the run in ``build/signoff/rustle``.
