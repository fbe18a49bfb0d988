"""ERLA: Edge-Register Layout Academy, open layout labs for the IHP SG13G2 kit."""
