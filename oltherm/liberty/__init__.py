"""Liberty: the writer of our libraries and the reader of ours and the kit's."""
