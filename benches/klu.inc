* mentank solver choice for transient decks

* Solve with KLU. The extracted core's coupling capacitors fill in the default sparse solver's
* matrix, and a wake-up time point at ss_cold cost eight times as much without it. Decks with
* .noise must not include this, because KLU breaks .noise.
.option klu
