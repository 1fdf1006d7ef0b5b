* parameters of the short library's ss section
