# Figures not yet met

The one list of figures Wacor does not yet meet. CI prints it on every run; no
release is cut while it holds a row.

| figure | target | measured | why |
|---|---|---|---|
